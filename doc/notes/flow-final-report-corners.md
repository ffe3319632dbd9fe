# flow: the final report gives the worst slack over both corners, not each corner's

**Seen.** With `CORNERS = slow fast`, the stock flow's final report (`6_finish.rpt`) and its metrics
(`6_report.json`, `finish__timing__setup__ws`, `finish__timing__hold__ws`) give one worst setup and
one worst hold slack over both corners; the paths it prints each name their corner, but only the
worst path of each group, so the fast corner's setup and the slow corner's hold never appear. A
figure read from them alone could not show that both corners were timed. A first script on the routed
design, with `sta::corners`, stopped at "invalid command name": this OpenROAD (26Q2) calls corners
scenes, and its `report_worst_slack` has no corner option.

**Cause.** `report_metrics` (the flow's `report_metrics.tcl`) reports per corner only the power and
the supply drop; the timer's multi-corner commands moved to scenes.

**Fix.** `flow/corner_slack.tcl`, the flow's `POST_FINAL_REPORT_TCL`, writes
`6_finish_corners.rpt` from the final report's own session (routed, extracted, clocks propagated):
the time unit, then one line a scene (`sta::get_scenes`, `sta::worst_slack_scene`), for example
`slow setup 533.3187 hold 46.3295` and `fast setup 868.1796 hold 19.3113` (ps). `flow/run.py` takes
the worst over the two, fails if either corner is missing, and fails unless that worst equals the
final report's metrics to 0.01 ps.
