# Flow report excerpts

Inputs of tests/test_flow_report.py, taken from runs of the sequencer's flow on this
machine (OpenROAD 26Q2, flow/config.mk as committed with them).

| File | Written by |
|---|---|
| 6_finish_corners.rpt | flow/corners.tcl in the final report step of `flow/run.sh`, whole |
| 6_report.json | the final report step of the same run; six of its metrics kept |
| 5_2_route.json | the detailed routing step of the same run; six of its metrics kept |
| 5_route_drc_three.rpt | OpenROAD's `detailed_route -output_drc ... -droute_end_iter 0` on that run's 5_1_grt.odb and route.guide, stopped after the first iteration, whole |
