# ============================================================================
# plots.mk    Datasheet plots and their recorded runs
# ============================================================================

PLOT_RUNS ?= build/plots
PLOT_DATA := doc/data/cal_transient.csv doc/data/dac.csv doc/data/comply.csv doc/data/trim_error.csv \
             doc/data/hold_transient.csv

.PHONY: plot-data plots

# Most of the time goes to the 30-sample calibrations
plot-data: gates extracted
	$(PYTHON) doc/plots/collect.py --runs $(PLOT_RUNS) --jobs $(JOBS)

plots: $(PLOT_DATA)
	$(PYTHON) doc/plots/plot.py --data doc/data --out doc
