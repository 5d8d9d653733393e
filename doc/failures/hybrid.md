# Design failures met: txdrv, repdrv, pad_esd (the transmit side of the hybrid)

Each entry: what failed, the cause, the fix (or why it is still open). Runs are schematic
(ngspice, IHP SG13G2 models, dev corner headers tt / ss_hot / ff_cold).

1. **Pull-up legs missing from half the base segment (R_pu 88 ohm against R_pd 50 ohm).**
   Cause: the base half-A PMOS enable was driven from `not mode0` buffered twice, i.e. high in data
   mode (enable off). Fix: the PU-A enable gate is `mode0` (low in data and park mid).

2. **drv_z could not reach 50 ohm at ss_hot with 4-leg steps (code 15 gave 49.3 ohm, no margin).**
   Cause: R_out moves -12.5 % / +14.5 % over the corners (82 % poly, 18 % MOS); 152 + 4..60 legs
   covered too little. Fix: 148 base legs and steps of 5 legs (2.8 %): tt code 7, ss_hot 13,
   ff_cold 2, with two codes of margin at each end.

3. **Pre-driver 3x slower than hand estimates (pg 20-80 % in 140-180 ps, d_tx to pad 350 ps).**
   Cause: wide single-finger devices (ng = 1, 64-176 um) are slow in the kit model (a 176/64 um
   inverter into 1 pF: 110 ps with one finger, 31 ps with 8-16 fingers). Fix: every pre-driver
   device gets fingers of about 4 um (`ng` from the width). pg now 35-40 ps, pad edge 57-76 ps.

4. **pg load larger than the gate count suggests (1.9 pC a transition with 3.3 um data PMOS).**
   Cause: Miller charge of the legs' gate-drain overlap. Fix: data devices narrowed to 2.2 um (P)
   / 0.8 um (N) with enables twice as wide (static, no load on pg/ng); the poly shortened to keep
   ~9 kohm a leg. PU-PD mismatch stays within 1.5 % at every corner.

5. **AC "gate-drive" trick for E(f) measured feed-through, not the echo.** Cause: with the legs in
   a static state the data devices are in deep triode; an AC signal on pg reaches the pad mostly
   through Cgd and a tiny gm*Vds, which depends on the replica's own Vds. Fix: the fit uses output
   admittances (E = Zin/(Zin + Z_out)); the bench measures E_rep/E_pad from isolated switching
   edges (spectra of d(pad)/dt and d(rep)/dt).

6. **Shaping fit stalls near -35 dB (linearised model).** Cause: the channel's input impedance
   rises over decades (DC resistance 22.7 ohm, skin corner near 16 MHz) and no one- or two-pole RC
   section copies the slow rise at 10-50 MHz without tens of pF at a 4x impedance level; the
   optimiser prefers a high-impedance load (Rt 2 kohm) to keep the capacitors small. Kept: Rt
   1 kohm (between the 4x scale and the high-impedance optimum), two R||C sections.
   Open: three sections or a tapped RC line for the low end.

7. **Switching replica leads the pad by ~15 ps near 1.2 GHz (shaping error -17 dB, PRBS
   residual 185 mV pp at tt = 10 dB rejection).** Cause: the series shaping resistors put the
   replica legs at a different Vds swing than the main legs (x swings 0.13-1.06 V against the pad's
   0.24-0.95 V), so the legs' switching transient differs from the linearised model the fit used;
   the linear fit also matched the static-state admittances only. Partial fix: C1 halved
   (0.74 -> 0.38 pF): -18 dB. Still open (blocks DR-1's -36 dB and the 24 dB echo row): fit against
   the switching response (iterate the network with the edge-FFT ratio as the target), keep the
   replica legs at the pad's voltage swing (shaping after a unity-scale copy of the load, or a
   replica load whose DC part equals 4x Zin and a separate RC equaliser at rep), then re-run the
   phase sweep (DR-2) and the corners.
