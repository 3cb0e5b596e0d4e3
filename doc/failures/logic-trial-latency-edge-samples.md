# logic: calibration latency counted without the older edge samples

The wait of each calibration trial was first worked out on the data samples alone, which gave
seven c2 cycles of cover for trim outputs that settle late. The unit bench that delays every
code at its stand-in slicers failed at 11 cycles where that count expected a pass. The edge
samples of a word are one data period older than its data samples (the retiming rank puts them in
the next period's places), so a late code reaches one more edge sample into the count than data
sample.

The logic was not changed. The cover is six c2 cycles, which still holds the one word that the
outputs are allowed to settle and the trims' own clock period of settling. The bench case
``calibration_counts_only_words_sampled_on_the_trial_codes`` passes at 6 and 10 cycles and
catches 11.
