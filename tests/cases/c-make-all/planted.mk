# Case c-make-all (issue 27): planted targets for the Makefile's `all`, read through GNU make's
# MAKEFILES variable (so every sub-make reads them too; none of them becomes the default goal).
# Each writes a mark under $(BUILD)/planted/ when it runs; planted-norule has no rule at all.
.PHONY: planted-pass planted-fail planted-crash planted-last
planted-pass:
	@mkdir -p $(BUILD)/planted && touch $(BUILD)/planted/pass && echo "PLANTED-PASS: PASS"
planted-fail:
	@mkdir -p $(BUILD)/planted && touch $(BUILD)/planted/fail && echo "PLANTED-FAIL: FAIL (a figure missed)" && exit 1
planted-crash:
	@mkdir -p $(BUILD)/planted && touch $(BUILD)/planted/crash && kill -SEGV $$$$
planted-last:
	@mkdir -p $(BUILD)/planted && touch $(BUILD)/planted/last && echo "PLANTED-LAST: PASS"
