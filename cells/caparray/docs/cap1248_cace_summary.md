
# CACE Summary for cap1248

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ratio error          | ngspice              | ratio_err            |             any |    0.000 % |          any |    0.000 % |        0.1 % |    0.000 % |   Pass ✅    |
| Unit capacitance     | ngspice              | cunit                |             any |  22.235 fF |          any |  24.640 fF |      28.8 fF |  27.046 fF |   Pass ✅    |
| Top-plate coupling   | ngspice              | c_cross              |             any |   0.000 fF |          any |   0.000 fF |       3.0 fF |   0.000 fF |   Pass ✅    |
| Ratio error MC       | ngspice              | ratio_err_mc         |             any |    0.015 % |          any |    0.266 % |        1.0 % |    0.604 % |   Pass ✅    |
| Unit capacitance MC  | ngspice              | cunit_mc             |             any |  24.622 fF |          any |  24.649 fF |      28.8 fF |  24.680 fF |   Pass ✅    |
| Top-plate coupling MC | ngspice              | c_cross_mc           |             any |   0.000 fF |          any |   0.000 fF |       3.0 fF |   0.000 fF |   Pass ✅    |

