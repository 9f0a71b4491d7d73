
# CACE Summary for ladder8

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Tap error            | ngspice              | tap_err              |             any |  0.000 LSB |          any |  0.000 LSB |     0.02 LSB |  0.000 LSB |   Pass ✅    |
| Tap error loaded     | ngspice              | tap_errl             |             any |  0.013 LSB |          any |  0.015 LSB |     0.25 LSB |  0.016 LSB |   Pass ✅    |
| Kick settling        | ngspice              | t_kick               |             any |  71.542 ps |          any |  77.228 ps |       800 ps |  83.203 ps |   Pass ✅    |

