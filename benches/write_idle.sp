* Typed out by scripts/bench_fixtures.py; edit that script, not this file.
* WRITE PORT IDLE
vwl wl_source 0 0
rwl0 wl_source wl0 1k
rwl1 wl_source wl1 1k
rwl2 wl_source wl2 1k
rwl3 wl_source wl3 1k
rwl4 wl_source wl4 1k
rwl5 wl_source wl5 1k
rwl6 wl_source wl6 1k
rwl7 wl_source wl7 1k
rwl8 wl_source wl8 1k
rwl9 wl_source wl9 1k
rwl10 wl_source wl10 1k
rwl11 wl_source wl11 1k
rwl12 wl_source wl12 1k
rwl13 wl_source wl13 1k
rwl14 wl_source wl14 1k
rwl15 wl_source wl15 1k
vwbl wbl_source 0 {vdd}
rwbl wbl_source wbl 1k
rwblb wbl_source wblb 1k
