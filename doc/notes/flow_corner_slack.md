# Corner slack in the final report

The first version of the final-report hook asked `report_worst_slack -max -corner slow`. The OpenSTA in the installed OpenROAD works with scenes and its `report_worst_slack` takes only `-min`, `-max` and `-digits`, so the hook stopped with STA-0562 and the flow failed at `6_report`.

The hook now asks `sta::worst_slack_scene` with the scene that `sta::find_scene` returns for each name in CORNERS, and formats the slack with `sta::format_time`. The figures script fails when either corner or either check is missing from the report.
