# Gate stubs of the monostable's logic

The first monostable build stopped in the router with "cyclic stubs in channel 4 among BUSY D_B WAIT_B". The logic's NMOS row sends its gates up into channel 4 and the PMOS row above sends its gates down into it. A minimum PMOS with its well takes 1.19 um of row and a minimum NMOS 1.17 um, and the pulse detector between the logic's two halves is 2.5 um longer in the NMOS row, so the rows drifted apart. Gate stubs of different nets then met from both sides at the same x in both orders, and no track order could separate them.

The PMOS row is now placed first, and each logic NMOS is moved east until its gate lines up with its PMOS partner's (`NAME=OTHER` in `cells::row`), with 2.55 um of space before the second half of the PMOS row. Each input then drops from both rows at one x onto one trunk.
