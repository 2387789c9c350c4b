# Bench parameters not overridden in the headroom run

The first pll bench runs read counts of 16, 16, 17, 17, 17, 18 per fb period at every corner and frequency, so div_top_ok was 0 everywhere.

Cause: the run control set the divider bench's parameters (fin, tstop, the code change times) by removing the deck's own definitions, but it split .param lines at spaces, and bench/div.sp writes `name = {expression with spaces}`. The deck's own change times survived, so the codes stepped to N = 17 and 18 during the run.

Fix: scripts/deck.tcl reads each assignment of a .param line as a name, an equals sign and a braced, quoted or plain value, and refuses a line that it cannot read. The tt run then counted 16 in all seven periods at 12.07 GHz.
