# ----------------------------------------------------------------------------
# mutants.mk  planted bugs that the tests must catch
# ----------------------------------------------------------------------------
.PHONY: mutants

# Each patch of tests/mutants is applied to a copy of the project, and the
# tests it names must fail there.
mutants: install-test
	$(PYTHON) tests/mutants/run.py
