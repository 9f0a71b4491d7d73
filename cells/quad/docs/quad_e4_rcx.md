
# CACE Summary for quad_e4

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.000 mV |          any |   0.000 mV |       0.5 mV |   0.000 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  7.337 V/V |          any |  7.337 V/V |       11 V/V |  7.337 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.300 V |          any |    1.300 V |        1.4 V |    1.300 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.249 V |          any |    0.249 V |        0.4 V |    0.249 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.746 uA |          any | 199.746 uA |       201 uA | 199.746 uA |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.000 mV |          any |   0.000 mV |       0.5 mV |   0.000 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  6.064 V/V |          any |  6.064 V/V |       11 V/V |  6.064 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.226 V |          any |    1.226 V |        1.4 V |    1.226 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.305 V |          any |    0.305 V |        0.4 V |    0.305 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.366 uA |          any | 199.366 uA |       201 uA | 199.366 uA |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.000 mV |          any |   0.000 mV |       0.5 mV |   0.000 mV |   Pass ✅    |
| Gain                 | ngspice              | gain                 |           5 V/V |  9.592 V/V |          any |  9.592 V/V |       11 V/V |  9.592 V/V |   Pass ✅    |
| Vout CM              | ngspice              | vout_cm              |           1.2 V |    1.375 V |          any |    1.375 V |        1.4 V |    1.375 V |   Pass ✅    |
| Vtail                | ngspice              | vtail                |          0.05 V |    0.182 V |          any |    0.182 V |        0.4 V |    0.182 V |   Pass ✅    |
| Icc                  | ngspice              | icc                  |          190 uA | 199.931 uA |          any | 199.931 uA |       201 uA | 199.931 uA |   Pass ✅    |
| Offset MC            | ngspice              | offset_mc            |          -10 mV |  -3.872 mV |          any |   0.231 mV |        10 mV |   4.742 mV |   Pass ✅    |


## Plots
