PYTHON ?= python3

.PHONY: decoder
decoder:
	$(PYTHON) scripts/write_decoder.py
