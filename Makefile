# Quelor receive slice

CONFIG := signoff/quelor.toml
CORNERS := tt ss ss_cold ff
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup test lane lane-edge timing tia pi signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	signoff sim $(CONFIG) lane --corner tt

# edge code equal to the data code: every E bit must equal its D bit
lane-edge: setup
	signoff sim $(CONFIG) lane --corner tt -D lane_case=--edge-equals-data

timing:
	for corner in $(CORNERS); do signoff sim $(CONFIG) timing --corner $$corner || exit 1; done

tia:
	for corner in $(CORNERS); do signoff sim $(CONFIG) tia --corner $$corner || exit 1; done

pi: setup
	for corner in $(CORNERS); do signoff sim $(CONFIG) pi --corner $$corner || exit 1; done

signoff: setup
	signoff run $(CONFIG)

plots: setup
	$(PYTHON) tools/plot_channel.py doc/channel_loss.png

clean:
	rm -rf build spec
