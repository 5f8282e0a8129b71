# ring: the starving current's own noise was worth 17-25 ps

**What failed.** `.noise` of the first cut's starving current, with the ring's rail vtop held at its
running mean at the 1.2 GHz point (tt, ring fed by pll_bias), gave S_I/I^2 = 2.5e-12 /Hz at 10 kHz and
2.3e-14 /Hz at 1 MHz (the review of the first loop, finding Q7, schematic). Through the tt loop (about
1.8 MHz) that is an estimated 17-25 ps rms over 10 kHz-25 MHz against a 12 ps limit for the whole PLL.

**Cause.** Most of the starving current came from band units and a keep-alive of small NFETs (W = 1,
L = 2 um, 2 um^2 a unit) with no degeneration, summed in a short lvt PFET diode (L = 0.7 um) and mirrored
3.56 times into the rail by three more short lvt PFETs: every one of those devices' flicker noise reached
the ring, and the mirror multiplied the diode's.

**Fix.** Every current source into the rail is now a PFET unit (pfet_01v8, W = 6, L = 2 um) from vdda with
its own res_high_po source resistor (0.27 V at the unit's 3.33 uA, g_m*R ~ 2), and the band and keep-alive
units drive the rail directly: no summing diode or mirror between them and the ring. The ring's stages are
wider for their fixed loads, so it runs at more current at 1.2 GHz (the starving-current column below), which lowers
S_I/I^2 for the same devices. The V-to-I is larger (lvt W = 8, L = 1) with a degenerated PFET mirror.
A design-time bench, `ringnoise`, found the ring's 1.2 GHz point as the controller's search would, held
vtop at its mean there and printed the starving current's S_I/I^2 at 10 kHz and 1 MHz. It ran on the
ring's own line of work before the ring joined this tree and is not kept: the `jitter` bench now
carries the starving current's share in ps, at every corner, through the fitted loop.

Results (`signoff sim signoff/jampll.toml ringnoise --corner C`, schematic, 2026-12-20, on that line of
work, the ring before its stopped-state clamp), with pll_bias feeding the ring as in the core:

| corner | point (band, vctrl) | starving current | S_I/I^2 at 10 kHz | S_I/I^2 at 1 MHz |
|---|---|---|---|---|
| tt | band 4, 0.824 V (1.199 GHz, vtop 0.871 V) | 206 uA | 7.168e-13 /Hz | 5.993e-16 /Hz |
| ss_hot | band 6, 0.897 V (1.200 GHz, vtop 0.955 V) | 248 uA | 6.859e-13 /Hz | 6.020e-16 /Hz |
| ss_cold | band 5, 0.896 V (1.200 GHz, vtop 0.964 V) | 199 uA | 2.107e-13 /Hz | 4.823e-16 /Hz |
| ff_cold | band 2, 0.951 V (1.200 GHz, vtop 0.795 V) | 175 uA | 5.593e-13 /Hz | 6.049e-16 /Hz |
| ff_hot | band 3, 0.898 V (1.200 GHz, vtop 0.787 V) | 224 uA | 7.988e-13 /Hz | 6.871e-16 /Hz |

Against the first cut at tt: 3.5 times lower at 10 kHz and 38 times lower at 1 MHz. At 10 kHz most of
what is left is pll_bias's own output noise, which passes the band mirror's ~44 kHz filter (an attribution
run with a noiseless reference, not kept, showed the ring's own devices as a small part of the 10 kHz
figure and most of the 1 MHz one): that share is the budget's "bias current into the ring's bands" line.
The jitter bench turns these densities into ps.
