# The detector's planted fault once the detector was drawn

The first clean-clone CI run with the drawn detector in the macro's benches
(93c90b4) did not catch detector_inputs_swapped. The fault patched the
schematic alone, while the benches now simulate the detector's extraction, so
signoff found that the extraction no longer matched the schematic and voided
every detector run. A voided run is an error, not a failed row, so no item
went from pass to fail.

The slip is now made in the schematic and in layout/detector.py alike, and the
fault rebuilds the extraction (`build = "make extract"`). The detector bench
then gave no value either: with its inputs swapped the detector never trips
with the large swing, and the bench's `meas ... when det_level=0.5` for the
trip time found nothing, which voids a run too. The bench now takes the trip
time from the time det spends high before EN falls, so a detector that never
trips reads the whole window (about 160 ns), and its det_large_frac, 0.0004 at
tt, fails detector_trip as it should (`signoff sim signoff/wakeclk.toml
detector --corner tt` on a patched copy). The good detector reads 34.4 ns at
tt, as before.
