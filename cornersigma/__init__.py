"""Corner re-characterisation of sky130_fd_sc_hd cells with current-source models."""

__version__ = "0.1.0"
