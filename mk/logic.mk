# control logic: its benches and its layout flow

.PHONY: ctrl flow

ctrl:
	signoff sim signoff/hak24e.toml ctrl --corner tt --samples 0

flow:
	signoff sim signoff/hak24e.toml flow --corner tt --samples 0
