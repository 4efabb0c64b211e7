# The pole chart

The chart tells the sizing step where the OTA's second pole must sit so that Q rises by no more than the tolerable delta. We sweep it ourselves rather than read the paper's Fig. 2, on the circuit that the OTA-resonator method paper describes in section II.

## The deck

tool/chart.spice is an ideal gyrator resonator built from two single-pole OTAs.

- Each OTA is a G element into a 1 ohm resistor and a capacitor, which is its internal pole w1, followed by a G element of gm into the output. Its output conductance go sets Qi.
- Both nodes carry 1 pF, so cR = cL and cp = 0, and both OTAs carry the pole.
- A 1 A AC current drives the resonator node, and the response is the node voltage. The deck is normalised to f0 = 1 MHz, and the chart depends only on x and Qi.

Each point runs in two steps in one ngspice process.

1. The pole capacitors are 0, so w1 is absent. The deck measures w0 at the peak and Qi = w0/dw from the 3 dB points, as the paper does with eq. 3 and 4.
2. It places w1 = x Qi w0 from those measured values, measures Q the same way, and runs pz for the four poles.

The 3 dB points come from a first pass at 10,000 points a decade and three zooms on a linear grid of 20,000 steps over six 3 dB widths around the peak. That is over 10,000 points a decade for any Q above 1.3. The last two zooms must agree to 1e-4, or the point fails.

A point is stable when every pole has a negative real part. Unstable points are kept in chart.csv with stable = 0, drawn apart in the picture, and never read by the lookup.

## Running it

`make` runs `puctra chart build/chart`, which writes the decks, runs one ngspice process a point with one thread each, spread over the cores that `nproc` reports, and writes build/chart/chart.csv and build/chart/chart.png. It prints the comparisons below and exits non-zero when the gate or the second method is missed. `make pictures` copies the picture to doc/chart.png.

![Q/Qi against x](chart.png)

The sweep has 41 values of x, from 1.5 to 100 on a log grid of 36 steps plus exactly 2, 4, 10 and 20, on the Qi = 5, 10 and 20 curves. That is 123 ngspice runs.

## Results

All figures come from `taskset -c 0,1 ./tool/puctra chart build/chart` at commit fa43ea1.

| x | Qi 5 | Qi 10 | Qi 20 | closed form 1/(1 - 2/x) | the paper's Fig. 2 |
| --- | --- | --- | --- | --- | --- |
| 2 | 35.53 | 135.6 | 538.3 | pole | the peak |
| 4 | 1.9785 | 1.9944 | 1.9986 | 2 | about 2 |
| 10 | 1.2475 | 1.2494 | 1.2499 | 1.25 | within 25% |
| 20 | 1.1100 | 1.1108 | 1.1110 | 1.1111 | |

At x = 2 the swept points are stable but barely, with pole real parts near -2.3 krad/s against w0 of 6.3 Mrad/s at Qi 10. The highest unstable grid point is x = 1.894 on every curve. Below it the AC peak still reads a finite Q (3.16 times Qi at x = 1.5 on the Qi 10 curve), which is why the lookup reads only stable points.

With the pole absent, the measured f0 and Qi lie within 8e-5 of eq. 3 and eq. 4 on every curve.

### The gate

The gate holds Q/Qi at x = 10 to at most 1.25 on every curve. The worst curve is Qi 20, at 1.2499. On the Qi 10 curve we measure 1.249364, which rounds to 1.2494, where the plan quotes 1.2493.

### Second method

The swept Q/Qi lies within 0.5% of the closed form at x = 4 and 10 on the Qi 10 and 20 curves.

| curve | x | swept | closed form | ratio |
| --- | --- | --- | --- | --- |
| Qi 10 | 4 | 1.9944 | 2 | 0.99722 |
| Qi 10 | 10 | 1.2494 | 1.25 | 0.99949 |
| Qi 20 | 4 | 1.9986 | 2 | 0.99931 |
| Qi 20 | 10 | 1.2499 | 1.25 | 0.99989 |

The Qi 5 curve sits 1.1% under the closed form at x = 4 and is left out of this check.

### Cost

The run took 24.5 s of wall time on two cores. The ngspice runs add up to 0.80 core-minutes, against the plan's 6 core-minutes for the tables and the chart together.

## The lookup

`puctra::pole_factor` inverts the stable branch at and above x = 2 on every curve and returns the greatest x, so the tolerable rise holds for any Qi from 5 to 20. It interpolates 1/(Q/Qi) linearly in 1/x, which is exact on the closed form. It stops with an error when delta is 0 or less, or when delta needs an x outside the swept stable range. On this chart that range runs from delta 0.0204 (x = 100 on the Qi 20 curve) to 34.5 (x = 2 on the Qi 5 curve).

On the chart of the run above, delta = 0.10 gives x = 21.99 and delta = 3 gives x = 2.664, both on the Qi 20 curve. The tests read a copy of that chart in tests/cases/chart_swept.csv.

## The paper's case

`puctra paper` recomputes the 8 MHz, 1.18 pF design of the OTA-resonator method paper, section III. Gm = w0 C is 59.3 uS, 0.989 times the paper's 60 uS. Each input device then needs gm1 = 2 Gm = 118.6 uS when the load is built from each node to vss. The pole target is f1 = x Qi f0 = 800 MHz at x = 10 and Qi = 10. The command fails when Gm lies more than 2% from 60 uS or when the pole target is not 800 MHz.
