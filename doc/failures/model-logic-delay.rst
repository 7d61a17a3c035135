Model sampling instant behind the logic's delay
===============================================

Symptom
   The model took its sampling instant from the clock buffer's delay, the
   logic's output delay, half a bridge edge and the sampler's aperture. The
   logic's output delay was a constant of 0.6 ns in ``diosar/blocks.py``,
   while the assembly's d_cosim delay had been raised to 1.3 ns, so the
   model sampled 0.7 ns earlier than the transistors, and the agreement
   bench's tone difference (1.225 LSB rms at tt, .ci/run on a clean clone of
   575749b) came partly from that offset.

Cause
   The delay was written in two places, and only the assembly was changed.

Fix
   The model bench reads the delay from the d_cosim model line of
   ``spice/diosar.spice``. With the landed resistive output stage and the
   delay corrected, the merged dc bench at tt (``signoff sim
   signoff/diosar.toml dc --corner tt --samples 0`` on commit 869503b with
   the filter in its own subcircuit) gave dc.tone_rms_lsb = 1.936 LSB,
   transistors 168 225 237 192 111 40 17 53 and model
   171 227 238 191 108 38 16 54. The model then leads the transistors by
   about 1.4 ns, which is the output pole that the DAC adds during the track
   and which a pole fitted with the sampler holding leaves out.
