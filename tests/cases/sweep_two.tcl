set grid [dict create \
    f0     {100e3} \
    q      {10 25} \
    delta  {0.1} \
    load   {1e-12}]
