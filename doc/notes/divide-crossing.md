# P and S reached the counters untimed

Found in the third design review (case 38): p and s came straight from the DIVIDE register on clk_ref. The counters take P and S on their load edge, where fb rises, and in lock clk_ref rises at the same time, so a DIVIDE write in lock reaches the counters on a load edge. A one-step change can flip three or four bits (19 to 20, 23 to 24, 27 to 28), and a load edge that catches some old and some new bits counts anything from 16 to 23 once.

Fix: rtl/divide_crossing.sv hands the DIVIDE value to clk_div by a toggle handshake and holds it on the falling edge of clk_div, one prescaler period after the load edge. The clk_ref side copies the register only while no toggle is unanswered, so the value that the held register takes has been steady for at least two clk_div cycles. flow/constraint.sdc declares the two synchronisers' first stages and the path into the held register as false paths and times p and s against the next rising edge of clk_div (200 ps output delay). The divider bench's code schedule already steps each code six input cycles into a period, which stands for this timing on the transistors.

flow/constraint.sdc also gives clk_div the waveform of fb, high for one prescaler period (237.5 ps of the 950 ps period, as at N = 16): with the 50% waveform the held register's outputs had a half period to the next rising edge, and the first flow run left 8.1 ps of setup slack on p[1] at the slow library. With fb's waveform and the synchroniser on the rising edge, the second flow run missed setup by 19.6 ps at the slow library, from the synchroniser's output through the compare to the held register's enables in fb's high time, so the synchroniser now runs on the falling edge too. The third run (`signoff sim signoff/pll.toml flow`, routed layout with extracted parasitics) met every check: setup slack 0.1027 ns (slow library) and 0.1653 ns (fast), hold slack 0.0644 and 0.0173 ns, no route violation, 4528 logic cells. The logic bench's model clk_div is high for four of every N oscillator cycles, as fb is, where it was high for half a period.

Runs on the working tree of this change (on top of commit 5b73df9):
- `signoff sim signoff/pll.toml logic --corner tt`: 26 of 26 cases pass, monitor_err_pct 0.1534%, unreachable_flagged 1, reset_unknown 0, and the replay agreement holds at every N with the same cycles to CLOSE. The new case divide_at_load_edge locks at N = 23 and writes 24. The write landed on the clk_ref edge 1 fs from a clk_div rising edge, and P and S changed once, from 23 to 24, on the next falling edge of clk_div, 750 ps from the nearest rising edge.
- The same bench on a copy with tests/faults/divide_untimed.patch (P and S driven from the register again): 24 of 26 cases pass. divide_at_load_edge fails with "P and S changed at 597340000022.0 fs, not on a falling edge of clk_div" (22 fs after the write's clk_ref edge), and the lint case fails on the unused held register.
