# longer runs outside CI; their results are recorded in doc/notes
.PHONY: psrr-full
psrr-full: all
	signoff sim sweeps/psrr_full.toml ota1_psrr_full --samples 8 --out build/sweeps/psrr_full
