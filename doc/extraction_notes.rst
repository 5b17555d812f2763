Estimate against extraction
===========================

``doc/extraction.rst`` sets the wiring capacitance of each net from ``nepreg/estimate.py``
beside Magic's extraction of the drawn cell. This note gives the reason for every net that
differs by more than 30%, and what was changed in the estimator. The figures are those of that
document.

What was mended
---------------

The first comparison put the estimate of ``nepreg_comp`` at 1% to 7% of the extraction and that
of ``nepreg_ea`` at 1% to 18%. Three causes were the estimator's own, and each is now part of
it (``doc/floorplan.rst``):

- The MIM model holds only its area capacitance, while Magic adds the top plate's overlap and
  edge over the bottom plate and the bottom plate's area and fringe to the substrate. With
  these terms every net of ``nepreg_comp`` is within 18% of the extraction.
- A group was a bare box, so the metal1 columns on every diffusion stripe, the straps that join
  them and the gate heads were missing. Each MOS device now carries them.
- Dummy fingers are in no netlist. The floorplan's ``dummy`` statement places them and loads
  their net; ``floorplan/nepreg_ea.fp`` lists the 38 dummy fingers of the drawn amplifier.

What is left
------------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Cell and nets
     - Estimate / extraction
     - Reason
   * - ``nepreg_ea``: ``ref``, ``fb``
     - 0.37
     - Half of the extracted figure is coupling that the estimator leaves out: each input finger's
       gate to the source stripes beside it (15 fF to ``tail``) and each input line to the
       folding bus it crosses (6.9 fF, ``ref`` to ``fa`` and ``fb`` to ``fbf``, on different
       layers).
   * - ``nepreg_ea``: ``fa``, ``fbf``
     - 0.44, 0.47
     - The same couplings seen from the drains (9.3 fF to ``tail``, 6.9 fF to the inputs), and
       the drawn metal3 trunks, which run the height of the pair array.
   * - ``nepreg_ea``: ``gate``
     - 1.54
     - The floorplan places the two cascode groups in separate rows joined by a branch, while
       the drawn cell puts ``MCA`` directly below ``MQA`` on a short strap, so the estimate is
       high (the safe side for the loop).
   * - ``nepreg_ea``: ``md``, ``ta``, ``tb``
     - 0.55 to 0.62
     - The mirror is drawn as one ten-finger row whose gate strap ``md`` runs over the ``vin``
       source stripes (31 fF between them), a coupling the estimator leaves out.
   * - ``nepreg_ea``: ``pbias``, ``pcasc``, ``nbias``, ``ncasc``
     - 0.16 to 0.68
     - The drawn bias lines run on metal2 from their devices to ports at the cell's left edge,
       longer than the floorplan's branches. These are bias nodes with no signal on them.
   * - ``nepreg_ea``: ``tail``, ``vin``
     - 0.67, 0.18
     - Guard rings, well taps and the wide supply rails are not estimated. ``vin`` is the supply
       and ``tail`` the pair's common source, so neither is in the loop's signal path.
   * - ``nepreg_divider``: ``out``
     - 0.08
     - 1.2 fF in all: the floorplan routes ``out`` as one short branch, while the drawn port
       strap runs over the top heads.
   * - ``nepreg_divider``: nets without a schematic name
     - 0
     - The straps between series units (``t1`` to ``t5``, ``b1`` to ``b5``) are left ideal by the
       floorplan, and LVS merges series units, so the extraction names these nets by position.
       36 fF in all, to ``vss``, on nodes that the DC rows do not see.

Effect on the loop
------------------

``doc/phase_margins.rst`` runs the loop bench on both netlists at every corner. The estimated
and extracted phase margins differ by at most 0.6 deg at both loads, and the crossover by less
than 1%, because the nets the estimate misses most are supplies, biases and the input pair's
common source, while ``gate`` and the compensation are estimated within 18% or on the high side.
