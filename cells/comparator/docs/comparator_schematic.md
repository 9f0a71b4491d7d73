<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (schematic): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 45 passed, 4 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 177.487 ps |          any | 177.487 ps |       400 ps | 177.487 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.291 V |          any |    1.291 V |        1.5 V |    1.291 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.123 mW |          any |   1.123 mW |      0.83 mW |   1.123 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 251.767 ps |          any | 251.767 ps |       400 ps | 251.767 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.136 V |          any |    1.136 V |        1.5 V |    1.136 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.999 mW |          any |   0.999 mW |      0.83 mW |   0.999 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 128.033 ps |          any | 128.033 ps |       400 ps | 128.033 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.446 V |          any |    1.446 V |        1.5 V |    1.446 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   1.245 mW |          any |   1.245 mW |      0.83 mW |   1.245 mW |   Fail ❌    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 234.155 ps |          any | 234.155 ps |       400 ps | 234.155 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.287 V |          any |    1.287 V |        1.5 V |    1.287 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.948 mW |          any |   0.948 mW |      0.83 mW |   0.948 mW |   Fail ❌    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -5.942 mV |          any |  -0.063 mV |        20 mV |   6.509 mV |   Pass ✅    |

