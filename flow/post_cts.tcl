# The output budgets count from the built tree, so the SDC is read again before timing repair.
source $::env(FUKAT_SDC)
repair_timing_helper
detailed_placement
