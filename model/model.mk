# Python retention and margin model
MODEL_OUT ?= build/model
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot

.PHONY: model-table

# the model bench at the five corners, then its failing-tap table; the table is written even
# when a corner fails, and the target fails with it
model-table:
	@status=0; \
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_OUT) || status=1; \
	$(PYTHON) -m model.taps_table $(MODEL_OUT)/spec/model doc/model-taps.md \
		"\`make model-table\` (\`signoff sim $(CONFIG) model\` at the five corners, -j 2) on commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)" \
		|| status=1; \
	exit $$status
