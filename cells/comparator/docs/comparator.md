<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (pex): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 43 passed, 6 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.132 mV |          any |   0.132 mV |       0.5 mV |   0.132 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 393.667 ps |          any | 393.667 ps |       400 ps | 393.667 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.229 V |          any |    1.229 V |        1.5 V |    1.229 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.455 mW |          any |   1.455 mW |      0.83 mW |   1.455 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   1.216 mV |          any |   1.216 mV |       0.5 mV |   1.216 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps |   0.000 ps |          any |   0.000 ps |       400 ps |   0.000 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.072 V |          any |    1.072 V |        1.5 V |    1.072 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.193 mW |          any |   1.193 mW |      0.83 mW |   1.193 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.190 mV |          any |   0.190 mV |       0.5 mV |   0.190 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 270.057 ps |          any | 270.057 ps |       400 ps | 270.057 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.389 V |          any |    1.389 V |        1.5 V |    1.389 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.642 mW |          any |   1.642 mW |      0.83 mW |   1.642 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   1.050 mV |          any |   1.050 mV |       0.5 mV |   1.050 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps |   0.000 ps |          any |   0.000 ps |       400 ps |   0.000 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.204 V |          any |    1.204 V |        1.5 V |    1.204 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.212 mW |          any |   1.212 mW |      0.83 mW |   1.212 mW |   Fail ❌    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -8.872 mV |          any |  -0.327 mV |        20 mV |   8.296 mV |   Pass ✅    |

