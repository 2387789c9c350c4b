# Divider decks simulate cycles that no figure reads

## 1. Divider bench

bench/div.sp runs 305.8 input cycles at 7.7 GHz (39.7 ns), six corner runs of CI. The rows read n_ok alone (divide_7g7 and divide_7g7_wire2), which measure.divcheck takes from every fb period against the code schedule. The table divides the run.

| Part | Input cycles | Read by |
|---|---|---|
| start state to the first load edge | 1.8 | pout_low_min_ps, switch_margin_ps |
| first load edge to the first fb edge | 16 | pout_low_min_ps, switch_margin_ps |
| one fb period of each N from 16 to 28 | 286 | n_ok, and the power from the second fb edge |
| after the last load edge | 2 | the last fb edge (up to 1.23 cycles late at ss with doubled wire loads) |

`signoff sim signoff/pll.toml div --corner tt` on this branch, on one core of its own, took 423.2 processor-seconds (421.85 user, 1.32 system) for its two runs, tt and tt with doubled wire loads, and gave n_ok = 13 at both (pout_low_min_ps 250.98 and 252.27, switch_margin_ps 85.88 and 74.1, div_power_uw 45.14 and 62.1).

Nothing was cut. The 286 cycles are the thirteen periods that n_ok reads. The first fb edge comes a whole period after the first load edge because the start state sets the retime flip-flop of p_counter high, and the loop bench's transistor runs take their divider state from these .ic lines (scripts/loop_common.tcl, lock_body), where the ring's frequency is read over the ten periods ahead of that edge. Starting fb low in bench/div.sp would move the loop bench's first fb edge, so the 16 cycles stay. The 2 cycles after the last load edge leave about 0.8 cycle over the latest fb edge, and cutting them to 1.5 would save 0.16% of the run.

The run has since grown to 381.8 input cycles (49.58 ns), with N = 19 held for five fb periods (doc/notes/divider-steady-hold.md).

## 2. Headroom deck

The headroom deck (headroom::text and headroom::params in scripts/headroom_sweep.tcl) is bench/div.sp with its code steps moved, N = 16 and then 27 at 1.05 times the top band. measure.loopcheck headroom reads every fb period after the first, five at least of each modulus. The deck inherited the same 16 cycles from the first load edge to the first fb edge, which nothing reads. It now sets the retime flip-flop low in its own copy of the .ic lines, so fb rises at the first load edge, that edge begins the period that is not read, and the run is 16 cycles shorter (232.8 cycles and 0.3 ns in place of 248.8 cycles and 0.3 ns). bench/div.sp and the loop bench are unchanged.

The table compares hand runs of the two decks at tt, 11.5503 GHz, composed from the tt folder of `signoff sim signoff/pll.toml pll --corner tt` on commit 9db3a29 and run in plain ngspice with one thread on a core of its own under /usr/bin/time (schematic).

| Deck | Simulated | Processor s | N = 16 counts | N = 27 counts | div_top_ok |
|---|---|---|---|---|---|
| fb high at the start | 21.84 ns | 173.6 (173.17 user, 0.43 system) | 16,16,16,16,16 | 27,27,27,27,27 | 1 |
| fb low at the start | 20.46 ns | 155.0 (154.71 user, 0.31 system) | 16,16,16,16,16 | 27,27,27,27,27 | 1 |

The new deck's first fb edge came at 0.227 ns, 71 ps after the first load edge. `signoff sim signoff/pll.toml pll --corner ff` on the tree of this note counted 16,16,16,16,16 and 27,27,27,27,27 at ff (15.0041 GHz, read by hand from the bench's wave, because that run stopped in its spur run) and at ff with doubled wire loads (14.6435 GHz, div_top_ok = 1 in the bench). The runs at ss were not made with the new deck. headroom::start_low refuses a bench/div.sp whose retime flip-flop does not start high on one .ic line, so a changed start state fails the deck rather than passing unread.
