# Chold's plate on a net of its own

The first build of the compact core failed LVS with one net too many: a cap_cmim bottom plate was missing from VSS and sat on a net of its own. Chold's bottom plate, the array's dummies (joined to Chold's ring on Metal5) and the VSS tracks beside G (tied up to the plate) formed that net. In the old script the dummies reached VSS through a riser from channel 1 at the west edge, and that riser was not carried over, because C_AZ now sits there.

A Metal4 tie now joins the VSS trunk of the hold row in channel 2 to both shield tracks of G in channel 3, at x 64.2, east of G's trunk. DRC was clean in both builds, since a floating plate breaks no drawing rule.
