source [file join [file dirname [file normalize [info script]]] cell.tcl]
start_cell puctra_gq_sizes

# NMOS ROW
# Each pair stands on gates of its own, with a dummy on vss at each end. The diode and both
# tails share one gate band between the pairs, the two tails in the middle.
# unit {key gate top bottom}

build_row n_pairs [concat \
    [gated_units input bottom [with_dummies \
        [centroid_row [counted {input inp outn tail_in} {input inn outp tail_in}]] {input vss vss vss}]] \
    [list [list run mirrors ref top [centroid_row [counted {diode ref vss} {tail tail_in vss} {tail tail_damp vss}]]]] \
    [gated_units damping bottom [with_dummies \
        [centroid_row [counted {damping outp outp tail_damp} {damping outn outn tail_damp}]] {damping vss vss vss}]]]

# PMOS ROW

build_row p_sources [list \
    [list run sources pbias bottom [centroid_row [counted {source vdd outp} {source vdd outn}]]]] bottom

# PLACEMENT

centre_rows {n_pairs p_sources} 0

# FLOORPLAN

# ring label or metal3 edge
set ports {
    vdd ring vss ring ref bottom pbias top inp bottom inn bottom outp top outn top
}

# bottom to top, a channel per row side
set stack {
    {ring nmos} {channel below_pairs} {row n_pairs} {channel above_pairs} {ring nmos}
    {ring pmos} {channel below_sources} {row p_sources} {channel above_sources} {ring pmos}
}

# WRITING
# Node pair A routes first, since it carries the resonator's signal.

write_cell puctra_gq {outp outn}
