PYTHON ?= python3
KLAYOUT ?= klayout
BUILD := ../build/layout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all picture rules clean

all: $(BUILD)/integ1.gds $(BUILD)/integ1_devices.spice

$(BUILD)/integ1.gds: integ1.py pcell.py ../ip/integ1.spice
	$(PYTHON) integ1.py --out $@

$(BUILD)/integ1_devices.spice: devices.py ../ip/integ1.spice ../ip/ota.spice ../ip/tgate.spice
	$(PYTHON) devices.py --out $@

picture: $(BUILD)/integ1.gds
	CORE_GDS=$< CORE_PNG=../doc/integ1_layout.png $(KLAYOUT) -zz -r picture.py

rules: $(BUILD)/integ1.gds
	$(PYTHON) latchup.py $<
	$(PYTHON) widemetal.py $<

clean:
	rm -rf $(BUILD)
