# Sizes of another cell only.

set puctra_gq_sizes [dict create \
    input            {model nfet_01v8 w 2    l 1   m 2} \
]
