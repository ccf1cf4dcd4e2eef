# Procedure names in Magic scripts

The first runs of layout/channel.tcl stopped half way with `Error parsing "layout/channel.tcl": wrong # args: should be "label block name"`, and later with the same message for `port`. The script had defined procedures named `label` and `port` (and `drop`), which replaced Magic's commands of the same names. draw::label_port calls Magic's `label` and `port make`, so labelling failed. Magic still exits with status 0 after such an error, and only the Makefile's `test -s` on the GDS stops the build.

The procedures are now named `locate`, `edgepin` and `descend`. Before you name a procedure in a Magic script, check that `info commands NAME` is empty in Magic.
