# Case c-make-all (issue 27)

`make` stopped at the first target that failed (the comparator's FAIL), so the targets after it
(digital, ladder, mirror, quad, spec, tgate, status) never ran and docs/signoff.md was not
rewritten. `make` must run every target it names, each reporting PASS or FAIL, and end with one line
naming every target that failed, exiting non-zero then.

`planted.mk` plants targets in the real Makefile through GNU make's `MAKEFILES` variable:
`planted-fail` exits 1 after a "FAIL" line (a cell that misses a figure), `planted-crash` is killed
by SIGSEGV (a tool that crashes), `planted-norule` has no rule, `planted-pass` and `planted-last`
pass. tests/make.test runs

    MAKEFILES=tests/cases/c-make-all/planted.mk make BUILD=<tmp> STATUS_OUT=<tmp>/signoff.md \
        ALL_TARGETS="planted-fail planted-pass planted-crash planted-norule planted-last status"

and expects: every target ran in order (its mark exists, planted-last and status after the three
failures), make exits non-zero, the last line printed by the loop is
`make: FAIL: 3 of 6 targets failed: planted-fail planted-crash planted-norule`, and the
signoff.md that status wrote lists the targets before it with their verdicts. With the failing ones
left out it ends `make: PASS: all 3 targets passed` and exits 0. A dry run (`make -n`) of the
project's own list walks every target that `make help` names, in order.
