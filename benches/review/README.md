# Review benches

These decks each reproduce one case of the design review (`doc/design_review.rst`)
on one cell at 1.8 V. They gate nothing. `benches/review/run.sh` runs both, or the
ones you name, in `build/review/DECK/CORNER/`, and prints their figures. It runs at
tt and 25 C unless `CORNERS` lists others as name:process:temperature, for example
`CORNERS="tt_025C_1v80:tt:25 ss_125C_1v80:ss:125 ss_n40C_1v80:ss:-40"`.

| deck | cell | figures |
|---|---|---|
| `wgate_1_runt.sp` | wgate_1 from `signoff extract` | GATE-to-CLK offset at which GCLK ends low, and at which its peak stays below 0.18 V |
| `latbit_1_setup_load.sp` | latbit_1 from `signoff extract` | least D-to-GATE offset that captures a rising and a falling D, at Q loads of 1, 10, 30, 60 and 100 fF |
