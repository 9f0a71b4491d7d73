
# CACE Summary for cap1124

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ratio error          | ngspice              | ratio_err            |             any |    0.000 % |          any |    0.000 % |        0.1 % |    0.000 % |   Pass ✅    |
| Unit capacitance     | ngspice              | cunit                |             any |  34.542 fF |          any |  38.300 fF |      45.0 fF |  42.059 fF |   Pass ✅    |
| Top-plate coupling   | ngspice              | c_cross              |             any |   0.000 fF |          any |   0.000 fF |       3.0 fF |   0.000 fF |   Pass ✅    |
| Ratio error MC       | ngspice              | ratio_err_mc         |             any |    0.041 % |          any |    0.186 % |        1.0 % |    0.265 % |   Pass ✅    |
| Unit capacitance MC  | ngspice              | cunit_mc             |             any |  38.283 fF |          any |  38.309 fF |      45.0 fF |  38.351 fF |   Pass ✅    |
| Top-plate coupling MC | ngspice              | c_cross_mc           |             any |   0.000 fF |          any |   0.000 fF |       3.0 fF |   0.000 fF |   Pass ✅    |

