Design notes
============

These notes keep each design failure met while building the first cut, with its cause and fix, and each
recorded attempt at a row that is still missed. Figures name the bench and corner that gave them.

Bias
----

- A PMOS diode on the drain of the copy follower put the follower in triode at every corner, because the
  pfet_01v8 threshold is high (a W=2 L=4 diode needs 1.24 V at 1 uA). The follower now drives a PMOS whose gate
  is held by an NMOS source follower, and VBP is a real diode fed from VBN.
- An NMOS pair loaded by PMOS diodes cannot run the VA buffer with inputs near 1.3 to 1.4 V. The buffer uses a
  folded cascode into a low-impedance output gate node.
- VBP read 5.5 % low at ss_cold because a resistor-biased cascode left the sink with 0.19 V. The cascode gate
  is tied to VSS and the error is 3.3 %.
- The replica overdrive was 0.29 V at L=4. At L=6 it is 0.36 V at tt, at the cost of 0.21 V of headroom under
  VA at ss_cold, so the output devices were widened to stay in weak inversion.
- VA overshot to 1.76 V on wake-up because the fold source hung on the slow VBP node. It now hangs on the copy
  gate and the overshoot is gone.

Gain control and peak detector
------------------------------

- The pair's slope factor is 1.55, not 1.3, so a divider ratio of 0.185 gave x = 0.53 at 85 C. The ratio is
  3/14, built from the same 140 kOhm unit as R_L so that it tracks.
- The first bleed was 56 pA because series stacks divide less than their count. The PMOS divider went from 8
  to 12 devices, giving 35 to 39 pA over the corners.
- With the replica bled like ENV, ENV sat about 40 mV under VTHR at the knee, because the followers conduct
  only near the peaks. The replica is bled at four times I_REL.
- A fast amplitude ramp lagged ENV by 45 mV and made the knee look late. Block tests use a slow staircase.
- A pull-down on E alone drew 0.2 uA from VMID through the 4.5 MOhm gain resistor in power-down. An lvt series
  switch now opens that path.

Benches
-------

- ngspice keeps vectors per plot, so a loop over analyses lost its own variables after the first analysis.
  Loop variables are made in the const plot, and each result is written or printed inside the loop.
- The tone and wakeup benches first ran 8.9 dB under the knee at tt, because the gain came out near 16.9 dB
  and the internal VCM is not 0.45 V at every corner. The tone is now 18 mV and VTH sits 0.28 V above 0.45 V,
  and each bench prints the margin it used.
