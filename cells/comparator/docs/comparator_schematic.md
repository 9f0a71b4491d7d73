<!-- written by cells/comparator/bench/cace_flow.tcl; do not edit -->
**Flow verdict on this CACE run (schematic): FAIL (results)** — flow/checker.tcl on CACE's numbers with bench/comparator.limits: checker: 49 checked, 48 passed, 1 failed. CACE's own table below shows an unresolved decision (tres 0 ps) as a pass; the checker does not.

# CACE Summary for comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 207.621 ps |          any | 207.621 ps |       400 ps | 207.621 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.410 V |          any |    1.410 V |        1.5 V |    1.410 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.531 mW |          any |   0.531 mW |       0.6 mW |   0.531 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 297.991 ps |          any | 297.991 ps |       400 ps | 297.991 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.232 V |          any |    1.232 V |        1.5 V |    1.232 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.484 mW |          any |   0.484 mW |       0.6 mW |   0.484 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 149.701 ps |          any | 149.701 ps |       400 ps | 149.701 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.608 V |          any |    1.608 V |        1.5 V |    1.608 V |   Fail ❌    |
| Power                | ngspice              | power_total          |             any |   0.579 mW |          any |   0.579 mW |       0.6 mW |   0.579 mW |   Pass ✅    |
| Offset               | ngspice              | offset_sys           |         -0.5 mV |   0.005 mV |          any |   0.005 mV |       0.5 mV |   0.005 mV |   Pass ✅    |
| t resolve            | ngspice              | tres_12.5m_p         |            0 ps | 277.191 ps |          any | 277.191 ps |       400 ps | 277.191 ps |   Pass ✅    |
| Vce max              | ngspice              | vce_max              |             any |    1.367 V |          any |    1.367 V |        1.5 V |    1.367 V |   Pass ✅    |
| Power                | ngspice              | power_total          |             any |   0.457 mW |          any |   0.457 mW |       0.6 mW |   0.457 mW |   Pass ✅    |
| Offset MC            | ngspice              | offset_mc            |          -20 mV |  -5.005 mV |          any |  -0.176 mV |        20 mV |   7.417 mV |   Pass ✅    |

