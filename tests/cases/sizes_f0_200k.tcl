# written by puctra size from tests/cases/spec_f0_200k.tcl
set puctra_ota_sizes [dict create \
    reference    {model nfet_01v8 w 2 l 8 m 8} \
    tail         {model nfet_01v8 w 2 l 8 m 8} \
    sink         {model nfet_01v8 w 2 l 8 m 12} \
    cm_control   {model nfet_01v8 w 2 l 8 m 13} \
    cmfb_diode   {model nfet_01v8 w 2 l 8 m 4} \
    vbp_feed     {model nfet_01v8 w 2 l 8 m 8} \
    vcasp_feed   {model nfet_01v8 w 2 l 8 m 6} \
    cmfb_tail    {model nfet_01v8 w 2 l 8 m 2} \
    input        {model nfet_01v8 w 2.88 l 0.5 m 2} \
    fold_diode   {model pfet_01v8 w 0.5 l 2 m 4} \
    fold         {model pfet_01v8 w 0.5 l 2 m 14} \
    vcasn_feed   {model pfet_01v8 w 0.5 l 2 m 1} \
    cascode_p    {model pfet_01v8 w 0.42 l 0.5 m 4} \
    replica_p    {model pfet_01v8 w 0.42 l 0.5 m 1} \
    level_p      {model pfet_01v8 w 1.01 l 10 m 1 series 6} \
    cascode_n    {model nfet_01v8 w 0.84 l 1 m 12} \
    replica_n    {model nfet_01v8 w 0.84 l 1 m 1} \
    level_n      {model nfet_01v8 w 0.84 l 8 m 1 series 5} \
    cmfb_input   {model nfet_01v8 w 2 l 1 m 1} \
    cmfb_load    {model pfet_01v8 w 0.5 l 2 m 1} \
    cmfb_mirror  {model pfet_01v8 w 0.5 l 2 m 2} \
]
set puctra_gq_sizes [dict create \
    diode        {model nfet_01v8 w 2 l 8 m 4} \
    tail         {model nfet_01v8 w 2 l 8 m 1} \
    input        {model nfet_01v8 w 0.48 l 8 m 1} \
    damping      {model nfet_01v8 w 0.48 l 8 m 1} \
    source       {model pfet_01v8 w 0.5 l 2 m 1} \
]
set puctra_bias_sizes [dict create \
    diode        {model nfet_01v8 w 2 l 8 m 8} \
    mirror       {model nfet_01v8 w 2 l 8 m 4} \
    pdiode       {model pfet_01v8 w 0.5 l 2 m 4} \
    reference    {model pfet_01v8 w 0.5 l 2 m 8} \
    gq_reference {model pfet_01v8 w 0.5 l 2 m 4} \
]
set puctra_load_sizes [dict create \
    unit         {model cap_mim_m3_1 w 15.66 l 15.66} \
    count        4 \
]
