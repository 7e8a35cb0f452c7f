Ring noise cross-check
======================

The model bench estimates the DCO's phase noise from the impulse sensitivity of
ring node 1 (24 kicks of 2 fC in one transient) and from .noise at the ring's bias
at each kick, with the three ring nodes taken as alike and independent. The
estimate gives -95.88 dBc/Hz of white FM at 1 MHz from 4 GHz at tt, 63.54 fs a
cycle. With the 1.82 mW of the dco block that is a figure of merit of -165.3 dB,
at the bound of an ideal ring, so the white part of the estimate is checked once
in a transient of the loaded ring with seeded noise sources.

Transient
---------

``make ring-noise`` runs ``benches/model.sh ring`` at tt. The script repeats the
model bench's oscillator runs, kicks and held-node .noise, and then runs the deck
``benches/model/ring_noise.cir``. The deck holds the DCO at the band nearest 4 GHz
and fine 64 with its output buffer, the three dividers and their wire loads, as
the model bench's divider deck does.

Each ring node takes a noise current to ground, and the starving pair takes one
source across its head (vdd to vhigh) and one across its foot (vlow to ground),
common to all three stages:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Source
     - Density
     - Taken from
   * - ring node 1, 2, 3
     - the white density that ring node 1 shows at the same point of its own
       cycle, interpolated between the 24 kicks
     - the model bench's held-node .noise at 1 GHz
   * - head pair
     - 1.27e-21 A²/Hz, constant
     - .noise with vhigh held at its mean of 0.659 V
   * - foot pair
     - 1.91e-21 A²/Hz, constant
     - .noise with vlow held at its mean of 0.031 V

The point of the cycle comes from the three node voltages. Each node reads it from
``2a - b - c`` and ``sqrt(3) (b - c)``, where a is its own voltage, b the node that
it drives and c the node that drives it, so that every node meets the densities
of node 1 a third of a cycle apart from the next. Every source is a unit Gaussian from ``trrandom``, held
for T/50 and scaled by ``sqrt(S / (2 T/50))``. The run uses trap with a step of
T/200, the seed of ``.option seed=1`` in the header and one thread.

The period jitter is the standard deviation of the periods between rising edges of
the oscillator output at half supply, after 2 ns. The dividers load that output
with a pattern that repeats every 48 cycles, which moved the periods of a run with
no noise source by 104 fs rms. The mean period at each of the 48 places is
therefore taken out of the periods, and the 0.9 fs that this quiet run still shows
is taken off in quadrature.

Results
-------

One run of ``make ring-noise`` on the working tree after revision ebb606c, on the
schematic netlists at tt, with each noisy run 2102 cycles long.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure
     - Value
   * - white FM a cycle, estimate (fs)
     - 63.54
   * - period jitter, every source (fs)
     - 64.72
   * - period jitter, head and foot sources alone (fs)
     - 20.08
   * - transient over estimate
     - 1.019
   * - quiet run, numerical floor (fs)
     - 0.90
   * - oscillator frequency (GHz)
     - 4.0375
   * - supply of the dco block (mW)
     - 1.817
   * - figure of merit of the white FM at 1 MHz (dB)
     - -165.3
   * - CPU, quiet / every source / head and foot (s)
     - 252 / 2243 / 2275
   * - CPU of the whole target (s)
     - 4840

The transient lies 1.9% above the estimate, where a standard deviation from 2054
degrees of freedom carries 1.6% of its own. The head and foot noise, which the
estimate does not correlate across the stages, adds 20 fs in quadrature. Without it
the ring nodes give about 61.5 fs, a little under the estimate, which counts the
share of the head and foot noise that reaches node 1 in the held-node runs at each
node on its own. The two effects nearly cancel, so the estimate's figure is kept
and the 0.16 dB of difference is not carried into the jitter estimate.

The check confirms the impulse sensitivity and the way the estimate sums the
sources. It can't test the densities, which the transient takes from the same
.noise runs, so the figure of merit at the bound of an ideal ring still rests on
the noise model of the kit's BSIM-CMG devices. The sources are white, so flicker is
left out, and the starving pair's density is held at the mean rail voltages over
the cycle. The check runs at tt, at one band and fine code, and was not run at the
other corners.
