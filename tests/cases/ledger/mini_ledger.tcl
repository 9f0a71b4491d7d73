# Fixture ledger for tests/ledger.test: one row per judging case, read with the results in
# tests/cases/ledger/out/demo/results.txt. Same format as spec/ledger.tcl.
namespace eval matchgrid::ledger {
    variable rows {
        {id at_max line "values 0.5/0.9/1.0 against max 1.0 (the last exactly at the limit)" brief derived from "docs/spec.md 1" first {- 1.0} limit {- 1.0} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q at_max} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id past_max line "1.001 against max 1.0 (0.1 % past)" brief derived from "docs/spec.md 1" first {- 1.0} limit {- 1.0} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q past_max} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id at_min line "0.4 against min 0.4" brief derived from "docs/spec.md 1" first {0.4 -} limit {0.4 -} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q at_min} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id past_min line "0.3996 against min 0.4 (0.1 % past)" brief derived from "docs/spec.md 1" first {0.4 -} limit {0.4 -} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q past_min} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id neg_in line "-0.4995e-3 .. 0.4995e-3 inside a negative two-sided limit" brief derived from "docs/spec.md 1" first {-0.5e-3 0.5e-3} limit {-0.5e-3 0.5e-3} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q neg_in} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id neg_past line "-0.5005e-3 past the negative side" brief derived from "docs/spec.md 1" first {-0.5e-3 0.5e-3} limit {-0.5e-3 0.5e-3} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q neg_past} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id open_side line "1e30 on the open side of min 0" brief derived from "docs/spec.md 1" first {0 -} limit {0 -} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q open_side} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id one_missing line "no result at speed_worst" brief derived from "docs/spec.md 1" first {- 2} limit {- 2} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q one_missing} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id is_nan line "nan at speed_worst" brief derived from "docs/spec.md 1" first {- 2} limit {- 2} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q is_nan} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id is_inf line "inf at vce_worst" brief derived from "docs/spec.md 1" first {- 2} limit {- 2} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q is_inf} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id no_value line "a result line without a value" brief derived from "docs/spec.md 1" first {- 2} limit {- 2} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q no_value} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id is_hex line "0x5 and 1e999 are not numbers (Tcl would read them as 5 and inf)" brief derived from "docs/spec.md 1" first {- 10} limit {- 10} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q is_hex} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id many line "several values per corner: every one judged (1.6 of 4 at tt)" brief derived from "docs/spec.md 1" first {- 1.5} limit {- 1.5} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q many} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id logic_ps line "logic-bench corner tags and a ps file unit" brief derived from "docs/spec.md 1" first {150e-12 200e-12} limit {150e-12 200e-12} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q logic_ps si 1e-12} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id sigma line "MC sigma, 20 runs: judged on its 95 % upper bound (4.1 mV -> 5.6 mV)" brief derived from "docs/spec.md 1" first {- 5e-3} limit {- 5e-3} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q sigma stat ucb95 runs runs} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id sigma_nr line "MC sigma without a run count" brief derived from "docs/spec.md 1" first {- 5e-3} limit {- 5e-3} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q sigma_nr stat ucb95 runs runs_nr} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id absent line "a quantity the file does not hold" brief derived from "docs/spec.md 1" first {- 1} limit {- 1} revision {}
         unit "" scale 1 block demo bench "fixture" src {file demo/results.txt q absent} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id no_file line "a results file that was not written" brief derived from "docs/spec.md 1" first {- 1} limit {- 1} revision {}
         unit "" scale 1 block demo bench "fixture" src {file nothere/results.txt q x} corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id no_bench line "a block that does not exist yet" brief derived from "docs/spec.md 1" first {- 1} limit {- 1} revision {}
         unit "" scale 1 block demo bench "fixture" src none corners {nominal speed_worst vce_worst} mc 0 use {}}
        {id sigma_few line "MC sigma on 19 runs, one fewer than the 20 a row needs" brief "<= 5 mV" from brief first {- 5e-3} limit {- 5e-3} revision {}
         unit mV scale 1e-3 block demo bench "fixture" src {file demo/results.txt q sigma_few stat ucb95 runs runs_few} corners {nominal} mc 1 use {}}
        {id sigma_ok line "MC sigma 3.0 mV, 60 runs, seed 7: upper bound 3.6 mV" brief "<= 5 mV" from brief first {- 5e-3} limit {- 5e-3} revision {}
         unit mV scale 1e-3 block demo bench "fixture" src {file demo/results.txt q sigma_ok stat ucb95 runs runs_ok} corners {nominal} mc 1 use {}}
    }
}
