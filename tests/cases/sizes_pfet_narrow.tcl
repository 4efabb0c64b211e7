# The sizes of sizes_resonator.tcl with the pfets of puctra_bias edited to W 0.25 um, which no
# bin of the kit's pfet_01v8 covers.

set puctra_ota_sizes [dict create \
    reference    {model nfet_01v8 w 1 l 8 m 8} \
    tail         {model nfet_01v8 w 1 l 8 m 8} \
    sink         {model nfet_01v8 w 1 l 8 m 15} \
    cm_control   {model nfet_01v8 w 1 l 8 m 5} \
    cmfb_diode   {model nfet_01v8 w 1 l 8 m 2} \
    vbp_feed     {model nfet_01v8 w 1 l 8 m 2} \
    vcasp_feed   {model nfet_01v8 w 1 l 8 m 5} \
    cmfb_tail    {model nfet_01v8 w 1 l 8 m 2} \
    input        {model nfet_01v8 w 2 l 1 m 2} \
    fold_diode   {model pfet_01v8 w 0.5 l 4 m 1} \
    fold         {model pfet_01v8 w 0.5 l 4 m 12} \
    vcasn_feed   {model pfet_01v8 w 0.5 l 4 m 1} \
    cascode_p    {model pfet_01v8 w 0.42 l 0.5 m 4} \
    replica_p    {model pfet_01v8 w 0.42 l 0.5 m 1} \
    level_p      {model pfet_01v8 w 0.42 l 10 m 1 series 5} \
    cascode_n    {model nfet_01v8 w 0.42 l 1 m 10} \
    replica_n    {model nfet_01v8 w 0.42 l 1 m 1} \
    level_n      {model nfet_01v8 w 0.42 l 8 m 1 series 5} \
    cmfb_input   {model nfet_01v8 w 1 l 1 m 1} \
    cmfb_load    {model pfet_01v8 w 0.5 l 4 m 1} \
    cmfb_mirror  {model pfet_01v8 w 0.5 l 4 m 1} \
]
set puctra_gq_sizes [dict create \
    diode        {model nfet_01v8 w 1 l 8 m 1} \
    tail         {model nfet_01v8 w 1 l 8 m 1} \
    input        {model nfet_01v8 w 0.42 l 4 m 1} \
    damping      {model nfet_01v8 w 0.42 l 4 m 1} \
    source       {model pfet_01v8 w 0.5 l 4 m 1} \
]
set puctra_bias_sizes [dict create \
    diode        {model nfet_01v8 w 1 l 8 m 8} \
    mirror       {model nfet_01v8 w 1 l 8 m 1} \
    pdiode       {model pfet_01v8 w 0.25 l 4 m 1} \
    reference    {model pfet_01v8 w 0.25 l 4 m 8} \
    gq_reference {model pfet_01v8 w 0.25 l 4 m 1} \
]
set puctra_load_sizes [dict create unit {model cap_mim_m3_1 w 15.66 l 15.66} count 4]
