# Contact height of generated transistors

The first build had 28 Metal1 spacing errors (M1.b) at the minimum switches. Magic's generator, with the bottom gate contact left off, does not centre a dogbone device (w under 0.3 um) on its origin: the source and drain contacts sit 0.135 um below it. The script had placed every device by its origin, so the Metal1 stub drawn up to the assumed contact height ended 0.16 um from the gate contact's Metal1.

Each device is now placed by its drain label instead, so the contacts of a whole row lie on one line and the stubs end at the real contact centre.
