#------------------------------------------------------------------------------
# Makefile    Tests, sign-off and recorded sweeps of bobtail-pipe-adc
#------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: test unit signoff controls switch-sweep clean

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	$(SIGNOFF) run signoff/adc.toml

# generated PWL sources of the adc bench
controls:
	$(PYTHON) benches/adc_sequence.py benches/adc_controls.spice

# on-resistance of every switch type at the headroom and speed corners
switch-sweep:
	$(PYTHON) benches/switch_ron.py doc/switch_ron.txt

clean:
	rm -rf build
