set grid [dict create \
    f0     {15e3 45e3 150e3 450e3 800e3} \
    q      {3 6 12 25} \
    delta  {0.08 0.12} \
    load   {0.7e-12 1.5e-12 3e-12}]
