
# CACE Summary for ladder16

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Tap error            | ngspice              | tap_err              |             any |  0.000 LSB |          any |  0.000 LSB |     0.02 LSB |  0.000 LSB |   Pass ✅    |
| Tap error loaded     | ngspice              | tap_errl             |             any |  0.080 LSB |          any |  0.087 LSB |      0.1 LSB |  0.094 LSB |   Pass ✅    |
| Kick settling        | ngspice              | t_kick               |             any | 183.856 ps |          any | 199.799 ps |       800 ps | 215.759 ps |   Pass ✅    |

