source [file join [file dirname [file normalize [info script]]] cell.tcl]
start_cell puctra_ota_sizes

# NMOS ROWS
# band unit {key top bottom}
# finger unit {key gate drain source}
# A gate of "tie" makes a finger unit a dummy, tied to its left net.

build_row n_bias [list \
    [list run mirrors ibias top [flanked \
        [centroid_row [counted {reference ibias vss} {tail tail vss}]] \
        [counted {vcasp_feed vcasp vss} {vbp_feed vbp vss} {cmfb_tail cm_tail_a vss} {cmfb_tail cm_tail_b vss}]]] \
    [list stack level level_n vcasn top vss replica_n stack_n]]

build_row n_sink [list \
    [list run control vcmfb top [flanked \
        [centroid_row [counted {cm_control sink_a vss} {cm_control sink_b vss}]] [counted {cmfb_diode vcmfb vss}]]] \
    [list run sinks ibias top [centroid_row [counted {sink sink_a vss} {sink sink_b vss}]]]]

build_row n_input [list \
    [list fingers cmfb_pair [alternate_fingers [copies_of {
        {cmfb_input outp cm_sense cm_tail_a} {cmfb_input vcm cm_ref cm_tail_a}
        {cmfb_input vcm cm_ref cm_tail_b} {cmfb_input outn cm_sense cm_tail_b}}]]] \
    [list fingers input [with_dummies \
        [alternate_fingers [centroid_row [counted {input inp fold_a tail} {input inn fold_b tail}]]] \
        {input tie vss vss}]] \
    [list run cascodes vcasn top [concat \
        [centroid_row [counted {cascode_n outn sink_a} {cascode_n outp sink_b}]] [copies {replica_n vcasn replica_n}]]]]

# PMOS ROW
# The cascodes stand between the two halves of the folding sources, so that each folding
# node is one short track below them, right above the input pair.

build_row p_fold [list \
    [list run load_ref cm_ref bottom [copies {cmfb_load vdd cm_ref}]] \
    [list run load_sense cm_sense bottom [copies_of {{cmfb_load vdd cm_sense} {cmfb_mirror vdd vcmfb}}]] \
    [list run folds_a vbp bottom [copies_of {{fold_diode vdd vbp} {fold vdd fold_a}}]] \
    [list run cascodes vcasp bottom [copies_of {{cascode_p outn fold_a} {cascode_p outp fold_b}}]] \
    [list run folds_b vbp bottom [copies_of {{fold vdd fold_b} {vcasn_feed vdd vcasn}}]] \
    [list run replica vcasp bottom [copies {replica_p replica_p vcasp}]] \
    [list ladder level level_p vcasp vdd replica_p stack_p]] bottom

# PLACEMENT
# folding axis at x = 0, bias rows under the PMOS row

foreach {name item} {n_input input p_fold cascodes} {
    place_row $name [expr {-[anchor_x $name $item]}]
}
centre_rows {n_bias n_sink} [row_middle p_fold]

# FLOORPLAN

# ring label or metal3 edge
set ports {
    vdd ring vss ring ibias bottom vcm bottom inp bottom inn bottom outp top outn top
}

# bottom to top, a channel per row side
set stack {
    {ring nmos} {channel below_bias} {row n_bias} {channel above_bias}
    {strip nmos} {channel below_sink} {row n_sink} {channel above_sink}
    {channel below_input} {row n_input} {channel above_input} {ring nmos}
    {ring pmos} {channel below_fold} {row p_fold} {channel above_fold} {ring pmos}
}

# WRITING
# The folding nodes route first and nearest their rows, because their capacitance sets the
# second pole.

write_cell puctra_ota {fold_a fold_b}
