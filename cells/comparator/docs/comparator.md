<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (pex): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 43 passed, 6 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.454 mV |          any |  -0.454 mV |       0.5 mV |  -0.454 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps |   0.000 ps |          any |   0.000 ps |       400 ps |   0.000 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.190 V |          any |    1.190 V |        1.5 V |    1.190 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.205 mW |          any |   1.205 mW |      0.83 mW |   1.205 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.688 mV |          any |   0.688 mV |       0.5 mV |   0.688 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps |   0.000 ps |          any |   0.000 ps |       400 ps |   0.000 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.023 V |          any |    1.023 V |        1.5 V |    1.023 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.960 mW |          any |   0.960 mW |      0.83 mW |   0.960 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.396 mV |          any |  -0.396 mV |       0.5 mV |  -0.396 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 305.254 ps |          any | 305.254 ps |       400 ps | 305.254 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.358 V |          any |    1.358 V |        1.5 V |    1.358 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.339 mW |          any |   1.339 mW |      0.83 mW |   1.339 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.591 mV |          any |   0.591 mV |       0.5 mV |   0.591 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps |   0.000 ps |          any |   0.000 ps |       400 ps |   0.000 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.207 V |          any |    1.207 V |        1.5 V |    1.207 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.892 mW |          any |   0.892 mW |      0.83 mW |   0.892 mW |   Fail ❌    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -9.741 mV |          any |  -0.879 mV |        20 mV |   8.853 mV |   Pass ✅    |

