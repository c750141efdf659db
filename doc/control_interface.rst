===============================
Stravik control interface
===============================

1. Logic to analog core
=======================

The control logic (``pll_ctrl``) drives the analog core through the pins
below. All pins are full-swing CMOS levels, clocked out on the rising
reference edge unless a row says otherwise. The same names are used by the
netlists above the leaves, by the model's plant and by the logic.

The table below lists the outputs of the logic.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Width
     - Meaning
   * - ``band``
     - 4
     - Ring band. The frequency falls with every code step.
   * - ``rc``
     - 4
     - RC trim code. The factor is ``k = 0.64 * 1.0575**code`` (0.64 to
       1.48, about 5.7 % a code). It divides the filter R, multiplies Icp and
       scales the RC-ramp current.
   * - ``trim``
     - 6
     - Comparator offset trim, offset binary (32 is no correction). A higher
       code moves the decision towards ``cmp_q = 1``.
   * - ``fine``, ``dir``
     - 6, 1
     - Preset DAC. ``vpre = vmid - fine * step`` with ``dir = 0``, and up
       from ``vmid`` to 0.8 VDD at ``fine = 63`` with ``dir = 1``.
   * - ``cal_en``
     - 1
     - Loop open. C1 and vctrl are held at ``vpre``.
   * - ``park``
     - 1
     - Both pump legs steered into the pump's dump node.
   * - ``pfd_rst``
     - 1
     - PFD held reset.
   * - ``div_rst``
     - 1
     - Feedback divider (prescaler and counters) held reset. The divider
       restarts on the first ck edge after its release.
   * - ``det_rst``, ``det_en``
     - 1, 1
     - Detector divide-by-2 flops held reset, and the detector's gate that
       passes exactly one rise and one fall of each divided clock.
   * - ``ofs_en``
     - 1
     - The detector's feedback input is taken from the reference through a
       copy of the divider's restart and retiming path (offset trim).
   * - ``mode``
     - 2
     - Measure pump current: 0 calibration, 1 monitor, 2 RC ramp (the
       integrator is reset to a rail and charged from the rc-scaled current).
   * - ``thr``, ``thr_neg``
     - 2, 1
     - Threshold legs in the replica pump. ``thr[0]`` is the monitor leg
       (``I_m/57``, 1.75 % of a period), ``thr[1]`` is one band step.
       With ``thr_neg = 0`` (``+theta``) a comparison reads fast only when
       the divided period is short by more than the threshold. With
       ``thr_neg = 1`` (``-theta``) it reads slow only when the period is
       long by more than the threshold. The analog core has no ``thr_neg``
       input yet and its legs only raise ``vr``, so every comparison is
       made at ``+theta`` (pending threshold_sign).
   * - ``int_rst``
     - 1
     - Both integrators held at their reset level.
   * - ``cmp_clk``
     - 1
     - Comparator strobe. ``cmp_q`` is valid from the next reference edge.

2. Analog core to logic
=======================

The table below lists the inputs of the logic from the analog core.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Width
     - Meaning
   * - ``ref``
     - 1
     - Reference clock, 312.5 MHz.
   * - ``fb``
     - 1
     - Divided feedback clock.
   * - ``cmp_q``
     - 1
     - Comparator output. In calibration and monitor modes 1 means the
       oscillator is fast (divided period shorter than the reference period,
       less any threshold). In the RC-ramp mode 1 means the ramp ended above
       ``vmid`` (code too high). With ``ofs_en`` 1 means the comparator's
       offset reads fast.
