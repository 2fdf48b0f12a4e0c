* TRIM PINS
* Trim 7 is the lowest setting that reads 32 for 16 products at tt_27C_1v80 in the fast range.
.param trimcode = 7
vtrim0 trim0_source 0 {vdd * (trimcode - 2 * floor(trimcode / 2))}
vtrim1 trim1_source 0 {vdd * (floor(trimcode / 2) - 2 * floor(trimcode / 4))}
vtrim2 trim2_source 0 {vdd * (floor(trimcode / 4) - 2 * floor(trimcode / 8))}
vtrim3 trim3_source 0 {vdd * floor(trimcode / 8)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
