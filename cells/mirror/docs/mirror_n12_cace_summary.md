
# CACE Summary for mirror_n12

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ratio error          | ngspice              | err_op               |          -0.5 % |   -0.000 % |          any |   -0.000 % |        0.5 % |   -0.000 % |   Pass ✅    |
| Ratio error MC       | ngspice              | err_mc               |         -15.6 % |   -6.530 % |          any |   -0.455 % |       15.6 % |    4.411 % |   Pass ✅    |

