<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (pex): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 42 passed, 7 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.591 mV |          any |   0.591 mV |       0.5 mV |   0.591 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 309.178 ps |          any | 309.178 ps |       400 ps | 309.178 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.244 V |          any |    1.244 V |        1.5 V |    1.244 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.624 mW |          any |   0.624 mW |       0.6 mW |   0.624 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.435 mV |          any |   0.435 mV |       0.5 mV |   0.435 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 454.106 ps |          any | 454.106 ps |       400 ps | 454.106 ps |   Fail ❌    |
| Vce max              | ngspice              | vce_max              |             any |    1.107 V |          any |    1.107 V |        1.5 V |    1.107 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.566 mW |          any |   0.566 mW |       0.6 mW |   0.566 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.767 mV |          any |   0.767 mV |       0.5 mV |   0.767 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 217.688 ps |          any | 217.688 ps |       400 ps | 217.688 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.404 V |          any |    1.404 V |        1.5 V |    1.404 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.683 mW |          any |   0.683 mW |       0.6 mW |   0.683 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.708 mV |          any |   0.708 mV |       0.5 mV |   0.708 mV |   Fail ❌    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 419.815 ps |          any | 419.815 ps |       400 ps | 419.815 ps |   Fail ❌    |
| Vce max              | ngspice              | vce_max              |             any |    1.253 V |          any |    1.253 V |        1.5 V |    1.253 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.537 mW |          any |   0.537 mW |       0.6 mW |   0.537 mW |   Pass ✅    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -7.925 mV |          any |   1.548 mV |        20 mV |  10.874 mV |   Pass ✅    |

