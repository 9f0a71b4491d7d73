<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (pex): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 42 passed, 7 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.063 mV |          any |  -0.063 mV |       0.5 mV |  -0.063 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 316.385 ps |          any | 316.385 ps |       400 ps | 316.385 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.207 V |          any |    1.207 V |        1.5 V |    1.207 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.670 mW |          any |   1.670 mW |      0.83 mW |   1.670 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.054 mV |          any |  -0.054 mV |       0.5 mV |  -0.054 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 457.877 ps |          any | 457.877 ps |       400 ps | 457.877 ps |   Fail ❌    |
| Vce max              | ngspice              | vce_max              |             any |    1.055 V |          any |    1.055 V |        1.5 V |    1.055 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.482 mW |          any |   1.482 mW |      0.83 mW |   1.482 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.024 mV |          any |   0.024 mV |       0.5 mV |   0.024 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 226.881 ps |          any | 226.881 ps |       400 ps | 226.881 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.362 V |          any |    1.362 V |        1.5 V |    1.362 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.860 mW |          any |   1.860 mW |      0.83 mW |   1.860 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |  -0.024 mV |          any |  -0.024 mV |       0.5 mV |  -0.024 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 436.186 ps |          any | 436.186 ps |       400 ps | 436.186 ps |   Fail ❌    |
| Vce max              | ngspice              | vce_max              |             any |    1.194 V |          any |    1.194 V |        1.5 V |    1.194 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.410 mW |          any |   1.410 mW |      0.83 mW |   1.410 mW |   Fail ❌    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV | -14.487 mV |          any |   1.104 mV |        20 mV |  11.060 mV |   Pass ✅    |

