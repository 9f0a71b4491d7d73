
# CACE Summary for cap1248

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ratio error          | ngspice              | ratio_err            |             any |    0.000 % |          any |    0.000 % |        0.1 % |    0.000 % |   Pass ✅    |
| Capacitance density  | ngspice              | cdens                |             any | 1.390 fF/um² |          any | 1.540 fF/um² |   1.8 fF/um² | 1.690 fF/um² |   Pass ✅    |
| Top-plate coupling   | ngspice              | c_cross              |             any |   0.000 fF |          any |   0.000 fF |         3 fF |   0.000 fF |   Pass ✅    |

