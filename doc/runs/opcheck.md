Operating point of the whole core at -40 C with search set and clear, schematic. Runs l1b_tt, l1b_ss and l1b_ff (signoff sim signoff/lecuro.toml opcheck --at temp=-40), with every keeper in; make opcheck remakes this table.

| run | op_code0_search1 | op_code0_search0 | op_code21_search1 | op_code21_search0 | op_code40_search1 | op_code40_search0 | op_code48_search1 | op_code48_search0 | op_code63_search1 | op_code63_search0 | op_failures | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c_temp_-40.0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 79.5 |
| ss_0p665v_125c_temp_-40.0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 2 | 88.4 |
| ff_0p735v_m40c_temp_-40.0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 56.4 |
