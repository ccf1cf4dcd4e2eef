# Planted fault after the floorplan change

The old tests/faults/creset_plate_on_in.patch no longer applied to the new core script, so it was written again with the same intent: Creset's bottom plate rises from IN's track instead of BOT's. The first version was caught by LVS, but as "the ports IN and VTH are shorted". IN's new riser at x 43.6 started on IN's track, below VTH's, and overlapped VTH's pin drop at x 43.86 on Metal4.

VTH now sits on the free track below IN in channel 1, so its drop ends 0.3 um below any riser from IN's track. The fault is now caught as intended: LVS finds a cap_cmim bottom plate on IN and the reset switches' BOT node unmatched. The patch touches the IN and BOT lines of layout/core.tcl, so write it again whenever those lines change.
