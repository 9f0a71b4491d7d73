
# CACE Summary for quad_e2

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.001 mV |          any |   0.001 mV |       0.5 mV |   0.001 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  7.142 V/V |          any |  7.142 V/V |       11 V/V |  7.142 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.300 V |          any |    1.300 V |        1.4 V |    1.300 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.230 V |          any |    0.230 V |        0.4 V |    0.230 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.750 uA |          any | 199.750 uA |       201 uA | 199.750 uA |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.000 mV |          any |   0.000 mV |       0.5 mV |   0.000 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  5.892 V/V |          any |  5.892 V/V |       11 V/V |  5.892 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.226 V |          any |    1.226 V |        1.4 V |    1.226 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.282 V |          any |    0.282 V |        0.4 V |    0.282 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.373 uA |          any | 199.373 uA |       201 uA | 199.373 uA |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.000 mV |          any |   0.000 mV |       0.5 mV |   0.000 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  9.362 V/V |          any |  9.362 V/V |       11 V/V |  9.362 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.375 V |          any |    1.375 V |        1.4 V |    1.375 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.167 V |          any |    0.167 V |        0.4 V |    0.167 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.932 uA |          any | 199.932 uA |       201 uA | 199.932 uA |   Pass ✅    |
| Offset MC            | ngspice              | offset_mc            |          -15 mV |  -6.808 mV |          any |   1.017 mV |        15 mV |   5.400 mV |   Pass ✅    |


## Plots
