# Channel model: design failures

Failures met while building `bench/channel_gen.py` and `bench/channel.sp`, with cause and fix.

1. **Loss counted twice.** The first model put R = R_dc + K·R_s/W (DC resistance plus a pure
   sqrt(f) skin term). For a 4 µm trace the skin depth at 800 MHz (2.3 µm) is half the thickness,
   so both terms described the same current and the trace came out too wide. Fix: the strip's
   internal impedance is a copper slab fed from its face towards the ground,
   ρ·k·coth(kT)/W, whose DC limit is R_dc and whose high-frequency limit is R_s(1+j)/W, plus the
   ground return R_s(1+j)/(W+2h). The ladder (R_dc and three R||L branches) is fitted to that.
2. **Skin branches poor at the band edges.** Three R||L branches with corners only inside the band
   missed sqrt(f)·(1+j) by 20 % at both ends. Fix: corners placed beyond the band (15.85 MHz,
   1 GHz, 12.59 GHz); the ladder is within 6 % of the internal impedance from 10 MHz to 6 GHz.
   Two dielectric R-C branches did the opposite: corners beyond the band left G 36 % low in the
   middle; corners at 0.3 and 3.5 GHz hold G within 9 % from 200 MHz to 5 GHz.
3. **The internal reactance was missing from the review's echo.** The review computed Zin
   87 Ω ∠−21° at 800 MHz from R alone with 4 Ω DC resistance. A trace that really loses 4 dB in
   20 mm has 22.7 Ω DC, and its skin effect brings an internal reactance as large as its
   resistance: Zin is 72.7 Ω at DC and 124.8 Ω ∠−6.2° at 800 MHz (121.3 Ω ∠−10.8° with 150 fF at
   each end); the echo share Zin/(Zin+50) runs 0.59 → 0.72 rather than 0.52 → 0.64. Not a fault of
   the model; the hybrid's replica shaping is to be fitted to this channel, not to the review's
   figures.
4. **A TDR cannot show Z0 on this line.** With R about 1.8 ωL at 800 MHz and more above, the
   step's reflected level climbs from the first picoseconds (64 Ω 10 ps after a 10 ps edge).
   Fix: Z0 = sqrt(L/C) is checked on a copy with the conductor loss shorted (input impedance at
   800 MHz with 50 Ω at the far end, 49.8 Ω, and delay 125.0 ps).
5. **Input impedance sign.** The first Zin helper took the source's 50 Ω off twice and gave a
   negative resistance. Fix: with 1 V through 50 Ω, V = Zin/(Zin+50), so Zin = 50·V/(1−V); the
   test holds the header's figures against ngspice's.
6. **DC in the nodal solver.** The generator's own AC solver inverts the inductors' admittance and
   is singular at 0 Hz. Fix: 1 kHz stands for DC (the test reads DC from an ngspice operating
   point and agrees to 0.1 Ω).
7. **ngspice `ac lin 2` writes a single point.** A two-point test sweep silently had one
   frequency. Fix: sweeps of three or more points, and the test checks the row count.
