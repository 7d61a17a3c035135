Narrow phase-chain NMOS drawn wider than the schematic
======================================================

Symptom
   The first drawn sampler failed LVS on M5n, the NMOS of the fifth phase
   inverter: "XM5n is sg13_lv_nmos W=0.25 L=0.25 in the schematic and W=0.36
   L=0.25 in the layout". DRC found Act.c, Gat.d and Gat.f at the same device.

Cause
   The kit's nmos PCell draws every source and drain region at least 0.30 µm
   wide, so that a contact fits with its 0.07 µm diffusion enclosure. At
   w = 0.25 µm it widens the diffusion right at the gate edge. The gate then
   sits on a diffusion step, which the deck refuses, and the extraction
   measures the wider edge as the channel width.

Fix
   M5n is drawn by the script itself: a 0.25 µm diffusion strip under the
   gate, with each contact moved 0.30 µm away from the gate onto its own
   0.30 µm square of diffusion, so that the strip widens 0.15 µm clear of the
   gate. LVS then matched all 38 devices and DRC found nothing. Every other
   device of the cell is 0.5 µm wide or more and keeps the PCell.

The figures come from ``signoff run signoff/sampler.toml --only drc,lvs -v``
on the first and the fixed cell.
