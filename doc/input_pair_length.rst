Input pair length
=================

The integrator's input devices are thick-oxide native NMOS (sky130_fd_pr__nfet_05v0_nvt).
A unit is two devices of W = 1 um and L = 8 um in parallel, so W/L is 1/4 per unit. The length
follows from the phase-error cancellation of Khorramabadi and Gray, "High-Frequency CMOS
Continuous-Time Filters", Section III-C, eq. (14):

.. math::

   L_{opt} = \left[ \frac{15}{4} \frac{\theta \mu V_{ov}^2}{\omega_0} \right]^{1/3}

with :math:`\theta = \lambda L` (Section III-B, eq. (6)), :math:`V_{ov}` the overdrive of the
pair at the typical lock and :math:`\omega_0 = 2\pi \cdot 2` MHz.

Device checks
-------------

The native device was checked in single-device runs before the integrator was built on it
(bench ``nvt_device``: one diode-connected device, source at the integrator's tail-node level,
body at vss, current from an ideal source).

.. list-table:: Native unit device, W = 1 um, L = 8 um (schematic, bench nvt_device)
   :header-rows: 1

   * - Run
     - Result
   * - tt, 1.2 uA, source 0.2 V
     - gate-source 506 mV, threshold 107 mV, overdrive 399 mV, gm 5.93 uS
   * - .noise, tt, 1.2 uA
     - 65.2 nV/rtHz at 2 MHz, flat from 1 to 3 MHz (ratio 1.004), positive at every corner;
       4kT(2/3)/gm gives 42.9 nV/rtHz, so the effective gamma is 1.54
   * - .noise, slow, fast, slow_cold
     - effective gamma 1.51, 1.56, 1.55
   * - mismatch, tt, 0.91 uA, source 0.16 V, ``--samples 8``
     - gate-source voltage 443.2 to 449.9 mV, sigma 2.61 mV
   * - sizes between the bins
     - W = 2 um at L = 8 um and W = 3 um at L = 12 um simulate with the kit's continuous
       models; only the bins below are used, so that the drawn devices match the extracted ones

The effective gamma of about 1.5, more than twice the long-channel 2/3, is taken into the noise
budget (see the noise document). The model bins used are L = 8 um and L = 25 um (the
common-mode devices) at W = 1 um, and L = 2 um at W = 10 um (the output followers).

Kit parameters
--------------

:math:`\lambda` is the output conductance over the drain current (op values ``gds`` and ``id``)
with the drain on the gate, as in the integrator, where the input and output common modes are
equal. :math:`\mu` is the square-law mobility
:math:`\mu = 2 I_D L / (C_{ox} W V_{ov}^2)` with :math:`C_{ox} = 2.98` fF/um2 from the model's
``toxe`` of 11.6 nm. Both were read at tt, 27 C, with the source at 0.16 V and the current
of the typical lock (0.91 uA a device at L = 8 um and 1.82 uA for the
single device at L = 4 um, which has the same W/L).

.. list-table:: Extraction at tt, 27 C, at the typical lock (schematic, bench nvt_device)
   :header-rows: 1

   * - L (um)
     - W (um)
     - Vov (mV)
     - lambda (1/V)
     - theta (um/V)
     - mu (cm2/Vs)
     - L_opt (um)
   * - 4
     - 1
     - 345
     - 0.114
     - 0.456
     - 412
     - 8.7
   * - 8
     - 1
     - 349
     - 0.087
     - 0.698
     - 401
     - 10.1

The output conductance falls more slowly than 1/L, so :math:`\theta` grows with L and eq. (14)
is a fixed point. Extrapolating :math:`\lambda` between the two rows, it converges near
L = 10.7 um. The nearest bins are 8 um and 25 um. L = 25 um would raise the excess phase,
which scales with the square of L, about tenfold, so L = 8 um is used.

Residual phase error
--------------------

At L = 8 um the two terms of eq. (13) are 0.0305 (lead of the pair's own output conductance) and
0.0153 (excess phase of the distributed channel), so the pair alone leaves a lead of 0.0152 in
:math:`1/Q_{res}`, about 0.43 degree per integrator at tt. The loads and the common-mode devices
add output conductance that eq. (14) does not balance. The table estimates the whole
integrator's phase error at 2 MHz as the lead :math:`1/a` from the dc gain printed by intsweep
(one integrator at the lock current of the corner) less the excess phase of eq. (10) with the
mobility of the corner. It is an estimate from the schematic, not a measured phase.

.. list-table:: Integrator phase error at the 2 MHz lock (schematic estimate)
   :header-rows: 1

   * - Corner
     - I per unit pair (uA)
     - Vov (mV)
     - dc gain
     - lead (deg)
     - excess phase (deg)
     - net (deg)
   * - tt
     - 3.56
     - 338
     - 48.3
     - 1.19
     - 0.91
     - +0.28
   * - slow
     - 8.96
     - 638
     - 21.1
     - 2.72
     - 0.67
     - +2.05
   * - fast
     - 1.26
     - 176
     - 171
     - 0.34
     - 1.13
     - -0.79

Only tt is within the budget of 0.4 degree. At slow the pair sits 22 to 55 mV beyond
saturation (its threshold at 85 C with the body effect), because its drain and gate are at the
same common mode, and its output conductance sets a dc gain near 22. At fast the excess phase
dominates. The filterac bench shows the effect as bandwidth (409, 440 and 407 kHz at tt, slow
and fast with a 2 MHz lock), as peak gain (-1.7, -4.7 and -0.3 dB) and as main-to-replica
centre offset (-0.07, +0.73 and -0.21%).

LVT unit at the held overdrive
==============================

The revised integrator (``integrator_lvt``) replaces the native pair by one thin-oxide LVT device
(sky130_fd_pr__nfet_01v8_lvt) a unit, W = 0.72 um and L = 7 um. The calibration current Ical
holds the unit at the design overdrive :math:`2 I_D / g_m = 0.247 \cdot V_{DD}` (400 mV at 1.62 V,
445 mV at 1.8 V, 489 mV at 1.98 V), so eq. (14) is solved at that overdrive and not at a lock
current.

Kit parameters
--------------

The figures below come from bench ``lvt_device`` (schematic): one diode-connected unit, source at
0.15 V, body at vss, with the device current searched until the op-point 2Id/gm equals the design
overdrive. Ical is twice that current. :math:`\lambda` and :math:`\mu` are read as for the native
device, with :math:`C_{ox} = 8.32` fF/um2 from the model's ``toxe`` of 4.148 nm.

.. list-table:: LVT unit, W = 0.72 um, L = 7 um, at the design overdrive (schematic, bench lvt_device)
   :header-rows: 1

   * - Corner
     - Ical (uA)
     - Vov (mV)
     - vth (mV)
     - gm (uS)
     - lambda (1/V)
     - theta (um/V)
     - mu (cm2/Vs)
     - L_opt (um)
   * - tt
     - 4.01
     - 445
     - 473
     - 9.01
     - 0.0346
     - 0.243
     - 237
     - 6.97
   * - slow
     - 2.31
     - 400
     - 448
     - 5.77
     - 0.0374
     - 0.262
     - 168
     - 5.95
   * - fast
     - 7.80
     - 489
     - 507
     - 15.95
     - 0.0321
     - 0.225
     - 381
     - 8.48
   * - slow_cold
     - 4.48
     - 400
     - 552
     - 11.19
     - 0.0378
     - 0.265
     - 327
     - 7.45

Unlike the native device, the LVT device's :math:`\lambda` hardly falls with length
(0.0350, 0.0346, 0.0343 and 0.0338 1/V at L = 6, 7, 8 and 10 um, tt), so :math:`\theta` grows
in proportion to L and eq. (14) reduces to
:math:`L_{opt} = [15/4 \cdot \lambda \mu V_{ov}^2 / \omega_0]^{1/2}`, which gives 6.97 um at tt
with the L = 7 um parameters. L = 7 um is used. It lies in the 4 to 8 um bin and well inside the
0.15 to 20.2 um range of the model, and it simulates without a bin warning. The optimum moves
from 5.95 um at slow to 8.48 um at fast, because the overdrive and mobility are held only to
the extent that the reference holds them.

Width
-----

The unit gm at Ical is Ical/Vov. With Ical near 4 uA a unit pair at tt (the power budget),
:math:`W/L = I_{cal} / (\mu C_{ox} V_{ov}^2) = 0.103`, about 1/10, so W = 0.72 um. The bench
confirms 4.01 uA at tt. A W/L of 1/2 would need about 19.5 uA a unit pair at tt, five times the
power budget.

Noise and mismatch
------------------

The drain-current noise of the diode, referred to the gate through the op-point gm, is flat
through the band (schematic, bench lvt_device). Flicker noise is visible only well below the
band.

.. list-table:: LVT unit noise and mismatch (schematic, bench lvt_device)
   :header-rows: 1

   * - Run
     - Result
   * - .noise, tt
     - 56.7 nV/rtHz at 2 MHz, 56.4 nV/rtHz at 20 MHz (ratio 1.0044), 65.4 nV/rtHz at 100 kHz;
       effective gamma 1.73 at 20 MHz
   * - .noise, slow, fast, slow_cold
     - 78.5, 37.5 and 44.4 nV/rtHz at 2 MHz; ratio to 20 MHz 1.0018, 1.0122 and 1.0066
   * - mismatch, tt, ``--samples 8``
     - gate-source voltage 893.7 to 900.9 mV at the design overdrive, sigma 2.78 mV

In the integrator at Ical (bench ``intsweep_lvt``), the pair's flicker component is 0.4 to 2.6%
of the pair's noise power at 2 MHz over the corners.
