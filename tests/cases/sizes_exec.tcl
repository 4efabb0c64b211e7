# A sizes file that reads another file through exec.

set puctra_ota_sizes [exec cat spec/puctra_ota_sizes.tcl]
