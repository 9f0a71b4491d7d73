
# CACE Summary for tgate_m

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Settling error       | ngspice              | settle               |             any |    0.000 V |          any |    0.000 V |      0.022 V |    0.000 V |   Pass ✅    |
| Pedestal             | ngspice              | ped                  |        -0.004 V |   -0.002 V |          any |   -0.001 V |      0.004 V |   -0.001 V |   Pass ✅    |
| Settling error MC    | ngspice              | settle_mc            |             any |    0.000 V |          any |    0.000 V |      0.022 V |    0.000 V |   Pass ✅    |
| Pedestal MC          | ngspice              | ped_mc               |        -0.008 V |   -0.005 V |          any |   -0.001 V |      0.008 V |    0.000 V |   Pass ✅    |


## Plots
