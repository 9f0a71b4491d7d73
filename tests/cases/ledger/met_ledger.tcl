# Fixture ledger whose every row is met by tests/cases/ledger/out/demo/results.txt (release test).
namespace eval matchgrid::ledger {
    variable rows {
        {id at_max line "values 0.5/0.9/1.0 against max 1.0 (the last exactly at the limit)" brief derived from "docs/spec.md 1" first {- 1.0} limit {- 1.0} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q at_max} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id at_min line "0.4 against min 0.4" brief derived from "docs/spec.md 1" first {0.4 -} limit {0.4 -} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q at_min} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id neg_in line "-0.4995e-3 .. 0.4995e-3 inside a negative two-sided limit" brief derived from "docs/spec.md 1" first {-0.5e-3 0.5e-3} limit {-0.5e-3 0.5e-3} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q neg_in} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id open_side line "1e30 on the open side of min 0" brief derived from "docs/spec.md 1" first {0 -} limit {0 -} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q open_side} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id logic_ps line "logic-bench corner tags and a ps file unit" brief derived from "docs/spec.md 1" first {150e-12 200e-12} limit {150e-12 200e-12} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q logic_ps si 1e-12} corners {nominal speed_worst vce_worst} mc 0 use {}}
    }
}
