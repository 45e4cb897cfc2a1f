.. typed out by measure/corner_table.py from run R14's spec/values.csv

============================  ============  ======  =====  ======  =====  =====
row                           limit         tt      ss     ff      sf     fs
============================  ============  ======  =====  ======  =====  =====
march_typ                     <= 0 bits     0
march_all                     <= 0 bits     0       0      0       0      0
read_access                   <= 15 ns              3.175
leak_ratio                    <= 0.2                       0.2839
leak_ratio_stretch (stretch)  <= 0.05                      0.2839
hold_snm_sleep                >= 60 mV      355.2   384.6  318.8   363.9  327.1
wake_to_read                  <= 20 ns              12.81
retention                     <= 0 bits     0       0      0       0      0
read_energy                   <= 3 pJ       1.741
read_0v8 (stretch)            <= 0 bits     0
model_access                  <= 15 %       1.624   1.523  0.6595  1.42   1.217
seq_bench                     <= 0          0
seq_reset                     <= 0          0
seq_route                     <= 0          0
seq_setup_slow                >= 0 ns       0.4561
seq_hold_slow                 >= 0 ns       0.2401
seq_setup_fast                >= 0 ns       0.7244
seq_hold_fast                 >= 0 ns       0.2143
reset_in_sleep                <= 0 bits     0       0      0       0      0
blocked_access                <= 0 bits     0       0      0       0      0
latch_clear                   <= 0 latches  0       0      0       0      0
latch_clear_read              <= 0 latches  0
leak_ratio_recorded           <= 0.3                       0.2839
read_path_margin              >= 0 ns               2.386
model_read_window             <= 5 ns       0.878   2.952  0.606   2.119  1.709
============================  ============  ======  =====  ======  =====  =====
