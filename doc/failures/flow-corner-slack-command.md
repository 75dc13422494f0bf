# Slack of one corner in OpenROAD 26Q2

The figures step of the flow (`flow/figures.tcl`, run after the final report) first called `sta::worst_slack_corner`, which this OpenROAD no longer has, so the whole flow exited non-zero after eight minutes of routing. `report_worst_slack -corner slow` is refused too (STA-0562), since the report takes no corner. `worst_slack -max -corner slow` and `worst_slack -min -corner fast` return the slack of one corner in ns, and `report_checks` still accepts `-corner`.
