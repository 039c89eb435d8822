# Unit driver made a reference switch before the input switch broke

In the first cut of unit_driver, the PMOS reference switch (MREFP) turned on about 60 ps before the input switch (MIN) turned off at the falling edge of SAMPLE, with the first trial's UP rising at the same edge. The inverter that drives MREFP pulled its gate down in about 0.2 ns, while BOOT needed about 0.25 ns to fall below BUS plus a threshold. For that moment VREFP was connected to the bus and, through the other units, to VREFN.

The fix works from both ends. In bootstrap_switch the BOOT pull-down and the SAMPLE inverter were made stronger, and MPGUP was widened so that MON turns off sooner. In unit_driver the gate of MREFP now falls through a slow branch (MSLOW with a fixed gate, and CUP), and the NOR that drives MREFN has a slow series pull-up with CDOWN. The one-side transient (one bootstrap_switch, 64 drivers, one array, 100 ps logic edges) now gives these margins. The input switch counts as broken when BOOT is less than 0.5 V above BUS, MREFP as made when its gate is below 1.0 V and MREFN when its gate is above 0.4 V. At the start of tracking, MREFP counts as broken when its gate is above 1.2 V.

| Corner, VIN | MREFP makes after MIN breaks | MREFN makes after MIN breaks | MIN makes after MREFP breaks |
|---|---|---|---|
| tt, 1.5 V | 306 ps | 799 ps | 416 ps |
| ss_cold, 0 V | 296 ps | 1882 ps | 191 ps |
| ss_hot, 1.5 V | 537 ps | 1502 ps | 614 ps |
| ff_hot, 1.5 V | 261 ps | 363 ps | 278 ps |
| ff_cold, 0 V | 135 ps | 386 ps | 98 ps |
