set puctra_load_sizes [dict create \
    unit         {model cap_mim_m3_1 w 10 l 10} \
    count        1 \
]
