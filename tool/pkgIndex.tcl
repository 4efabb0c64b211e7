package ifneeded puctra 0.1 [list source [file join $dir puctra.tcl]]
