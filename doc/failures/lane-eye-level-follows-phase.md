# Conditioned eye whose level followed the phase

The lane's conditioned summer eye opened, at every phase, from the highest zero to the lowest one of each condition. Conditioned on the previous bit, the ones and zeros stay apart well before the crossing, because the bit before is known, so the width read 1.27, 1.24 and 1.25 UI at tt, ss and ff in the last sign-off run, more than a whole UI. The centre leaned early with it, so the phase agreement with the model was taken against a centre that no slicer sees, and a slicer far off its condition's centre would not have cost the eye any height.

The eye is now taken at each slicer's own threshold, one level for every phase: its trained code times its own DAC step plus its own offset, each half at its own dn and dp slicers. The opening of a condition at a phase is twice the smaller margin of its ones and zeros from that level, the height is the largest over phase of the worst condition and half, and the width is the span around that phase where every one stays open. The lane and the model use the same function (`measure.conditioned_eye`, `link.model_eye`), so the agreement rows compare like with like. The threshold-free eye is printed beside it as `free_eye_height_mv` and `free_eye_width_ui`.

On the same raw file of the seeded lane at tt the eye at the thresholds reads 204.8 mV and 0.875 UI against 207.8 mV and 1.269 UI free of thresholds. Unit tests cover a plateau eye that must read at most 1 UI, a threshold moved 20 mV off its centre that must cost 40 mV, and each half at its own thresholds.
