# jampll controller

The controller (`rtl/`, top `jampll_ctrl`) starts the macro, searches its band, closes the loop and
watches the lock and the reference. It runs on three clocks that are asynchronous to each other: the
reference `ref_clk` (50 MHz), the divided clock `div` from the macro, and the bus clock `pclk`. Its
constants are in `rtl/jampll_pkg.sv`, which the model reads as well, so the model waits and counts as
the controller does.

| block | clock | what it does |
|---|---|---|
| `jampll_regs` | pclk | APB3 registers |
| `jampll_seq` | ref_clk | start-up and relock sequence |
| `jampll_lockdet` | div, sampled on ref_clk's falling edge and registered on its rising edge | counts divider periods for the search and the lock windows |
| `jampll_refloss` | div, both edges | detects a lost reference, holds the pump and closes the output |
| `jampll_handshake` | pclk and ref_clk | hands the configuration and the status over between them |

## Start-up

You start the macro by writing RATIO and then CTRL with enable set. The sequencer then runs:

| state | what happens | length |
|---|---|---|
| OFF | bias and ring off | |
| BIAS | bias and ring on, hold, preset and pfd_rst asserted, divider held; byp released after 4 µs | 250 cycles |
| SEARCH | successive approximation over the band bits at vdd/2: a band whose divider count over 32 cycles is short keeps its bit | 3 × 37 cycles |
| PICK | bands c and c+1 counted over 64 cycles each, the nearer kept; CHECK refuses a count too far from 64 | 2 × 69 cycles |
| CLOSE | preset released; the divider is held and released on a reference edge with hold and pfd_rst | 4 cycles |
| ACQUIRE | loop closed, lock windows of 32 cycles | until two windows in a row count 32 ± 1 |
| LOCKED | gate_en and lock high | |

Cycles are reference cycles (20 ns). With the band override set in CTRL, BIAS goes straight to CLOSE with
the BAND register's band. A window off by 2 or more in LOCKED closes the output and returns to ACQUIRE.
ACQUIRE gives up after 256 cycles, and vlo or vhi for 32 cycles in ACQUIRE or LOCKED asks for a new
search. Both go through STOP (output closed) and PRESET (hold, preset, divider held, 90 cycles) to
SEARCH, and the third failed acquisition ends in CAL_FAIL. A new ratio, a change of the override or a
relock request while running relocks the same way. The ratio reaches the divider only while it is held.
CAL_FAIL keeps the output closed until you write CTRL, RATIO or BAND.

Disable and power-down close the output first: gate_en falls, 4 div cycles pass, then hold, ring_en and
bias_en fall in that order.

## Reference loss

refloss counts reference cycles in a 3-bit Gray code and samples that count on both edges of div through
two flops. A sample equal to the one before is a miss. A running reference leaves at most
⌈2 f_div / f_ref⌉ misses in a row, one of them from a late capture, so a run of 8 misses means a lost
reference for any divider from 3.6 to 175 MHz, which covers every divider the ring makes. The flag then comes 6 to 7 div cycles after the last reference
edge. While lock is declared the divider runs within a few per cent of the reference, and 4 misses
suffice for hold, which comes after 4 to 5 div cycles.

On a loss refloss asserts hold and clears gate_en and lock itself, in every state in which the divider
runs, and raises ref_lost. Both stay latched until the reference runs again and the sequencer has
acknowledged. The sequencer, which stops with the reference, sees the latch when the reference returns:
- in ACQUIRE or LOCKED it goes to CLOSE with the band and vctrl kept and relocks;
- in SEARCH or PICK it starts the search again from PRESET, because the count in progress spans the stop;
- in STOP and CAL_FAIL it goes on as before, and CAL_FAIL holds the divider only once the latch is clear.

## Registers

APB3 slave, 8-bit registers, no wait states. pslverr marks a refused access.

| address | name | bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 power-down, 2 band override, 3 relock (write 1; reads 0) |
| 1 | RATIO | 1:0 p1p0: 00, 01, 10 for N = 16, 20, 24 (reset 10); 11 is refused and the old ratio kept |
| 2 | BAND | 2:0 the override band |
| 3 | STATUS | 0 lock, 1 ref_lost, 2 cal_fail, 3 loss of lock (sticky, write 1 to clear), 6:4 band in use |
| 4 | STATE | 3:0 the sequencer's state (read only) |

A write to STATE or to an unknown address is refused, and a read of an unknown address returns 0 with
pslverr.

## pclk

pclk may run at any frequency. The configuration goes to the reference domain, and STATUS's band, state
and cal_fail come back, each as one word with a request and acknowledge, so every word arrives whole. A
write reaches the sequencer one pclk cycle and 3 to 4 reference cycles after its access phase, later by
up to one round trip (about 3 reference and 3 pclk cycles) when it closely follows another write. Writes
that arrive within one round trip take effect together. STATUS follows the sequencer within one reference
cycle and 3 to 4 pclk cycles, with the same delay for a round trip in flight. lock and ref_lost reach
STATUS through two flops each.

The constraints that the layout flow must keep are in `doc/flow-constraints.md`.
