"""Measurements of the sram16x16 benches: each module reads what a bench
wrote in its run folder and prints figures as 'name = number'."""
