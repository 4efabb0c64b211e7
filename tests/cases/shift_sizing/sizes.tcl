# two units of 9.85 um a node, 400 fF at the nominal MiM
set puctra_load_sizes [dict create \
    unit         {model cap_mim_m3_1 w 9.85 l 9.85} \
    count        2 \
]
