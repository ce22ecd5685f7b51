# Flow: the kit's DRC deck stopped at its end with no report

The first run of ihp-sg13g2.drc on the routed controller checked every rule and then stopped with
"Unable to open file .../results/ihp-sg13g2/controller/base//kitdrc/main.lyrdb": KLayout takes a
relative report path from the layout's folder, not from the working folder, and that folder did
not exist. The run left no report, so it counted nothing.

Fix: flow/run.sh gives the deck absolute paths for its input, report and log, and the flow bench
requires the deck's completion line and a report that declares its rules before it counts markers.
