Noise
=====

The filter's in-band noise comes from the drain-current noise of the integrators' input pairs
and PMOS loads, which reaches the resonator nodes as current and is shaped by the resonators
like the signal. The node total is about 6 pF a side (113 MIM-unit equivalents, of which about
9 are device and wire capacitance). The loads run at about 0.4 V of overdrive at the slow
corner's ceiling and carry 1.1 times the half-tail, so their transconductance, and with it their
noise power, is close to the pair's. The native pair's own noise is higher than the long-channel
estimate: its effective gamma is 1.5 to 1.6 at every corner (single-device runs, see the input
pair length document), against 2/3.

The tail units add no differential noise, because a tail's noise splits equally between the two
outputs. The common-mode devices conduct only the excess load current, and the output followers
see the full output swing with a gain of 0.8, so both add little.

Contributions
-------------

The figures are from the bench ``filter_noise`` (schematic): the core with its input network,
2 pF on each buffer output, the tail current held at the replica's 2 MHz lock (found by the same
search as filterac), and .noise of the differential output from 1.8 to 2.2 MHz, integrated by
ngspice (decade sweep, 200 points a decade). The tail and load lines are biased from ideal
current sources through a tail-unit and a load-unit diode, so the V-to-I and bias block are not
included. Each group is the root of the summed noise power of its devices.

.. list-table:: In-band output noise by device group, 1.8 to 2.2 MHz (uV rms)
   :header-rows: 1

   * - Group
     - tt
     - share
     - slow
     - share
   * - input pairs (integrators, terminations, gm_in)
     - 99.1
     - 49%
     - 78.0
     - 37%
   * - PMOS loads
     - 95.9
     - 46%
     - 97.7
     - 58%
   * - common-mode devices (integrators and vcm copy)
     - 25.7
     - 3%
     - 21.7
     - 3%
   * - output buffer and its twin
     - 16.0
     - 1%
     - 20.3
     - 3%
   * - input bias resistors
     - 1.6
     - 0%
     - 1.1
     - 0%
   * - source resistors of the testbench
     - 2.7
     - 0%
     - 2.1
     - 0%
   * - tail units
     - 0.0
     - 0%
     - 0.0
     - 0%
   * - total
     - 141.2
     -
     - 128.5
     -

.. list-table:: Total in-band output noise at every corner (filter_noise, 2 MHz lock)
   :header-rows: 1

   * - Corner
     - tail current per unit pair (uA)
     - noise (uV rms)
     - margin to 300 uV (dB)
   * - tt
     - 3.56
     - 141.2
     - 6.5
   * - slow
     - 8.96
     - 128.5
     - 7.4
   * - fast
     - 1.26
     - 142.1
     - 6.5
   * - slow_cold
     - 3.53
     - 131.1
     - 7.2

The slow corner reads lower than tt although it is hot, because the filter's peak gain there
is 4.7 dB low (finite integrator gain, see the input pair length document), which lowers the
noise with the signal. The specification's noise row is judged by the ac bench on the locked
whole circuit, which adds the noise that the V-to-I and the bias block put on vctl and vbp;
that run has not been made with this core.
