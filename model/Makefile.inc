MODEL_OSDI := build/model/vco.osdi build/model/filter.osdi

.PHONY: model

model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@
