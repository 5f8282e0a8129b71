# Loop bench: the loop started on frequency, with ideal controller levels

**Seen:** the design review of the first loop (Q10): the loop bench started every corner at the band and
vctrl that the ring deck gives for 1.2 GHz, so the loop met no frequency error, and with the reference
2 ns early it only ever acquired by UP pulses; the controller's levels (band, ratio, hold, preset,
pfd_rst, div_rstn, gate_en) were ideal sources.

**Cause:** the start was chosen to make the first whole-loop run short, not the start that the silicon
has after CLOSE.

**Fix:** `benches/pll.py loop` starts as the silicon does after CLOSE: the band that the controller's
search (SAR over the band bits, then the nearer of c and c + 1, counts from the controller's package)
picks on the corner's ring curve at the preset level vdd/2; vctrl under the pump's own preset until
CLOSE releases preset, hold and pfd_rst together; the reference 2 ns early. The frequency error at the
start then differs in size and sign between corners, so both UP and DN acquisition run. Each controller
level now comes from a kit buffer cell (sky130_fd_sc_hd__buf_2, taken from the kit's own standard-cell
netlist) whose input a source sets. The run length comes from the settling time from that start.
