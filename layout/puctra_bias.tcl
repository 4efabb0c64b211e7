source [file join [file dirname [file normalize [info script]]] cell.tcl]
start_cell puctra_bias_sizes

# NMOS ROW
# The diode against its mirror, on one gate band.

build_row n_mirror [dummy_ended mirrors ibias top \
    [centroid_row [counted {diode ibias vss} {mirror pbias vss}]] {diode vss vss}]

# PMOS ROW
# The head against the three outputs, on one gate band.

build_row p_head [dummy_ended heads pbias bottom \
    [centroid_row [counted {pdiode vdd pbias} {reference vdd ref_a} {reference vdd ref_b} {gq_reference vdd ref_gq}]] \
    {pdiode vdd vdd}] bottom

# PLACEMENT

centre_rows {n_mirror p_head} 0

# FLOORPLAN

# ring label or metal3 edge
set ports {
    vdd ring vss ring ibias bottom pbias top ref_a top ref_b top ref_gq top
}

# bottom to top, a channel per row side
set stack {
    {ring nmos} {channel below_mirror} {row n_mirror} {channel above_mirror} {ring nmos}
    {ring pmos} {channel below_head} {row p_head} {channel above_head} {ring pmos}
}

# WRITING

write_cell puctra_bias {pbias}
