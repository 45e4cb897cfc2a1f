.. typed out by measure/corner_table.py from run R10's spec/values.csv

============================  =========  ======  =====  ======  =====  =====
row                           limit      tt      ss     ff      sf     fs
============================  =========  ======  =====  ======  =====  =====
march_typ                     <= 0 bits  0
march_all                     <= 0 bits  0       0      0       0      0
read_access                   <= 15 ns           3.014
leak_ratio                    <= 0.2                    0.2839
leak_ratio_stretch (stretch)  <= 0.05                   0.2839
hold_snm_sleep                >= 60 mV   355.2   384.6  318.8   363.9  327.1
wake_to_read                  <= 20 ns           12.57
retention                     <= 0 bits  0       0      0       0      0
read_energy                   <= 3 pJ    1.767
read_0v8 (stretch)            <= 0 bits  0
model_access                  <= 15 %    2.026   1.551  0.5726  1.358  1.57
seq_bench                     <= 0       0
seq_reset                     <= 0       0
seq_route                     <= 0       0
seq_setup_slow                >= 0 ns    0.4621
seq_hold_slow                 >= 0 ns    0.2371
seq_setup_fast                >= 0 ns    0.7268
seq_hold_fast                 >= 0 ns    0.2133
reset_in_sleep                <= 0 bits  0       0      0       0      0
blocked_access                <= 0 bits  0       0      0       0      0
leak_ratio_recorded           <= 0.3                    0.2839
read_path_margin              >= 0 ns            2.439
model_read_window             <= 5 ns    0.871   2.933  0.601   2.106  1.695
============================  =========  ======  =====  ======  =====  =====
