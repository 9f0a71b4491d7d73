
# CACE Summary for tc_small

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| V(OUT)               | ngspice              | vout                 |           0.4 V |    0.478 V |          any |    0.707 V |       0.95 V |    0.846 V |   Pass ✅    |
| Idd                  | ngspice              | idd                  |          100 uA | 130.086 uA |          any | 182.095 uA |       350 uA | 271.007 uA |   Pass ✅    |
| Gain                 | ngspice              | gain                 |         0.9 V/V |  1.068 V/V |          any |  1.545 V/V |      2.5 V/V |  1.893 V/V |   Pass ✅    |
| f-3dB                | ngspice              | f3db                 |         0.8 GHz |  1.081 GHz |          any |  1.137 GHz |      1.6 GHz |  1.323 GHz |   Pass ✅    |
| V(OUT) MC            | ngspice              | vout_mc              |           0.4 V |    0.654 V |          any |    0.670 V |       0.95 V |    0.689 V |   Pass ✅    |
| Idd MC               | ngspice              | idd_mc               |          100 uA | 191.708 uA |          any | 196.195 uA |       350 uA | 200.265 uA |   Pass ✅    |
| Gain MC              | ngspice              | gain_mc              |         0.9 V/V |  1.542 V/V |          any |  1.573 V/V |      2.5 V/V |  1.594 V/V |   Pass ✅    |
| f-3dB MC             | ngspice              | f3db_mc              |         0.8 GHz |  1.117 GHz |          any |  1.139 GHz |      1.6 GHz |  1.159 GHz |   Pass ✅    |


## Plots
