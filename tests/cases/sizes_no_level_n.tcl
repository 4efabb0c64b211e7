# The hand sizes of puctra_ota with level_n left out.

set puctra_ota_sizes [dict create \
    reference        {model nfet_01v8 w 1    l 8   m 8} \
    tail             {model nfet_01v8 w 1    l 8   m 8} \
    sink             {model nfet_01v8 w 1    l 8   m 9} \
    cm_control       {model nfet_01v8 w 1    l 8   m 3} \
    cmfb_diode       {model nfet_01v8 w 1    l 8   m 2} \
    vbp_feed         {model nfet_01v8 w 1    l 8   m 2} \
    vcasp_feed       {model nfet_01v8 w 1    l 8   m 3} \
    cmfb_tail        {model nfet_01v8 w 1    l 8   m 2} \
    input            {model nfet_01v8 w 2    l 1   m 2} \
    fold_diode       {model pfet_01v8 w 0.5  l 4   m 1} \
    fold             {model pfet_01v8 w 0.5  l 4   m 8} \
    vcasn_feed       {model pfet_01v8 w 0.5  l 4   m 1} \
    cascode_p        {model pfet_01v8 w 0.42 l 0.5 m 4} \
    replica_p        {model pfet_01v8 w 0.42 l 0.5 m 1} \
    level_p          {model pfet_01v8 w 0.42 l 10  m 1 series 7} \
    cascode_n        {model nfet_01v8 w 0.42 l 1   m 6} \
    replica_n        {model nfet_01v8 w 0.42 l 1   m 1} \
    cmfb_input       {model nfet_01v8 w 1    l 1   m 1} \
    cmfb_load        {model pfet_01v8 w 0.5  l 4   m 1} \
    cmfb_mirror      {model pfet_01v8 w 0.5  l 4   m 1} \
]
