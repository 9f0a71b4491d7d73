<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (schematic): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 45 passed, 4 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 234.714 ps |          any | 234.714 ps |       400 ps | 234.714 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.316 V |          any |    1.316 V |        1.5 V |    1.316 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.999 mW |          any |   0.999 mW |      0.83 mW |   0.999 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 356.556 ps |          any | 356.556 ps |       400 ps | 356.556 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.154 V |          any |    1.154 V |        1.5 V |    1.154 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.885 mW |          any |   0.885 mW |      0.83 mW |   0.885 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 161.740 ps |          any | 161.740 ps |       400 ps | 161.740 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.481 V |          any |    1.481 V |        1.5 V |    1.481 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.116 mW |          any |   1.116 mW |      0.83 mW |   1.116 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.005 mV |          any |  -0.005 mV |       0.5 mV |  -0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 343.862 ps |          any | 343.862 ps |       400 ps | 343.862 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.309 V |          any |    1.309 V |        1.5 V |    1.309 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.841 mW |          any |   0.841 mW |      0.83 mW |   0.841 mW |   Fail ❌    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -5.181 mV |          any |  -0.083 mV |        20 mV |   5.972 mV |   Pass ✅    |

