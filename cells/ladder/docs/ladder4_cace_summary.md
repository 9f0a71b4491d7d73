
# CACE Summary for ladder4

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Tap error            | ngspice              | tap_err              |             any |  0.000 LSB |          any |  0.000 LSB |     0.02 LSB |  0.000 LSB |   Pass ✅    |
| Tap error loaded     | ngspice              | tap_errl             |             any |  0.007 LSB |          any |  0.007 LSB |     0.25 LSB |  0.008 LSB |   Pass ✅    |
| Kick settling        | ngspice              | t_kick               |             any |  70.931 ps |          any |  76.535 ps |       800 ps |  82.429 ps |   Pass ✅    |

