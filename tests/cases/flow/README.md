# Flow report cases

The cases below are read by `tests/test_flow_report.py`. Five are cut from tool
output of this project and the rest are typed in the same layout.

| File | Origin |
|---|---|
| route_clean.log | Detailed-route part of the ORFS log of `scripts/flow.sh` (5_2_route.log) |
| drc_clean.rpt | DRC report of the same run, empty because no violation was left |
| route_one.log, drc_one.rpt | OpenROAD's detailed_route stopped after its first iteration on the same design |
| slack_routed.rpt | Summary that `scripts/flow_sta.tcl` wrote for the same run |
| route_three.log, drc_three.rpt | Typed in, three violations left |
| slack_slow_setup.rpt, slack_fast_setup.rpt | Typed in, with the worst setup and hold slack at opposite corners |
