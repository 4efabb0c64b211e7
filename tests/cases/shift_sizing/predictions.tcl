# 20 fF of devices on a node of pair A and 10 fF on pair B
set block_predictions [dict create \
    mim_pf               0.4 \
    node_a_pf            0.42 \
    node_b_pf            0.41 \
]
