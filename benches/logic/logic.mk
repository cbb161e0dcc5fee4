# ============================================================================
# logic.mk    Logic bench and reset test of the trim logic
# ============================================================================

.PHONY: logic
logic:
	bash benches/logic/run.sh
