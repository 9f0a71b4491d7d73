<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (schematic): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 48 passed, 1 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 236.814 ps |          any | 236.814 ps |       400 ps | 236.814 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.270 V |          any |    1.270 V |        1.5 V |    1.270 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.813 mW |          any |   0.813 mW |      0.83 mW |   0.813 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 361.756 ps |          any | 361.756 ps |       400 ps | 361.756 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.106 V |          any |    1.106 V |        1.5 V |    1.106 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.728 mW |          any |   0.728 mW |      0.83 mW |   0.728 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 162.897 ps |          any | 162.897 ps |       400 ps | 162.897 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.439 V |          any |    1.439 V |        1.5 V |    1.439 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.897 mW |          any |   0.897 mW |      0.83 mW |   0.897 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 345.761 ps |          any | 345.761 ps |       400 ps | 345.761 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.284 V |          any |    1.284 V |        1.5 V |    1.284 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.676 mW |          any |   0.676 mW |      0.83 mW |   0.676 mW |   Pass ✅    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -5.542 mV |          any |  -0.498 mV |        20 mV |   6.616 mV |   Pass ✅    |

