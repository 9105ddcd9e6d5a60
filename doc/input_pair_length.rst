Input pair length
=================

The integrator's input devices are nfet_01v8_lvt units of W = 0.77 um and L = 7 um. The length
is the optimum of Khorramabadi and Gray, "High-Frequency CMOS Continuous-Time Filters",
Section III-C, eq. (14), at which the phase lead of the finite dc gain cancels the excess phase
of the distributed channel in a resonator:

.. math::

   L_{opt} = \left[ \frac{15}{4} \frac{\theta \mu V_{ov}^2}{\omega_0} \right]^{1/3}

with :math:`\theta = \lambda L` (Section III-B, eq. (6)), :math:`V_{ov}` the overdrive of the
pair and :math:`\omega_0 = 2\pi \cdot 2` MHz. The width then sets the overdrive at the typical
lock current.

Kit parameters
--------------

Both parameters were read from the kit's own models at the tt corner and 27 C, in an
operating-point run of a single unit device outside the testbenches. The device carries
2.45 uA, half of the 4.9 uA planned per unit pair at the typical lock. Its gate and drain sit at
1.35 V, its body at vss, and a current source on its source node stands in for the tail. For
each length the width was searched until the overdrive, taken as the gate-source voltage less
the model's own threshold (op value ``vth``, which includes the body effect), was 0.45 V.

* :math:`\lambda` is the output conductance over the drain current (op values ``gds`` and
  ``id``), and :math:`\theta = \lambda L`.
* :math:`\mu` is the effective mobility from the square law,
  :math:`\mu = 2 I_D L / (C_{ox} W V_{ov}^2)`, with :math:`C_{ox} = 8.32` fF/um2 from the
  model's ``toxe`` of 4.148 nm. The mobility from the transconductance,
  :math:`g_m L / (C_{ox} W V_{ov})`, is 5% lower.

.. list-table:: Extraction at tt, 27 C, 2.45 uA, Vov = 0.45 V (schematic, single device)
   :header-rows: 1

   * - L (um)
     - W (um)
     - lambda (1/V)
     - theta (um/V)
     - mu (cm2/Vs)
     - L_opt (um)
   * - 4
     - 0.452
     - 0.034
     - 0.138
     - 257
     - 5.98
   * - 5
     - 0.557
     - 0.034
     - 0.168
     - 261
     - 6.42
   * - 6
     - 0.662
     - 0.033
     - 0.199
     - 264
     - 6.81
   * - 7
     - 0.767
     - 0.033
     - 0.229
     - 265
     - 7.16
   * - 7.2
     - 0.788
     - 0.033
     - 0.235
     - 266
     - 7.23
   * - 8
     - 0.872
     - 0.032
     - 0.259
     - 267
     - 7.48

In this kit the output conductance of a long device at fixed overdrive hardly falls with
length, so :math:`\lambda` stays near 0.033 /V and :math:`\theta` grows in proportion to L,
unlike the constant :math:`\theta` that the paper assumes. Eq. (14) is therefore solved as a
fixed point. It converges at L = 7.24 um, where the two sides agree within 0.1%.

Chosen size
-----------

L is rounded to 7 um. The lag term of eq. (13) scales with the square of L, so the rounding
lowers it by 7%, while the lead term, which is :math:`\lambda V_{ov}` here, does not change.
At L = 7 um a width of 0.77 um gives an overdrive of 0.449 V and a transconductance of
10.3 uS per unit at 2.45 uA, which is 72 uS for the seven units of one side.

Equation (14) balances the pair's own output conductance only. The integrator's PMOS loads
are cascoded, so the pair's own output conductance dominates and the balance holds as
computed. In a hand AC run at tt with 5.3 uA per unit pair (outside the testbenches, not
repeated with mismatch), an unterminated integrator loaded by a second one and by 5.76 pF per
side has a dc gain of 88 and a phase error of +0.01 degree at its unity-gain frequency.
