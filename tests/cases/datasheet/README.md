# Datasheet test case

This folder is the input of tests/test_datasheet.py. It is a trimmed copy of
the folders that `make datasheet-doc` reads, laid out as signoff writes them.

| Folder | Contents |
|---|---|
| runs/ | report.json and spec/ of `signoff run signoff/speckcentroid.toml` |
| drawn/ | report.json and spec/values.csv of `signoff run signoff/BLOCK.toml` for ring_core, ccomp, cal_dac, bias_gen and channel, in a folder each |
| sweep/ | the two records of `make sweep`, a few rows each |
| mc/ | transfer.csv of `make mc`, 2 samples per corner |

Each run folder keeps only the log that the generator reads (post.log,
command.log or, for loop and level, run.log). Post logs keep their figure
lines, and a comment line only where the generator reads it (the clock period
of calib, the done time of typ at tt, every hold line of transfer). Where the
generator reads a deck parameter (reference, tmeas, trecover), run.sp is cut
down to its title line and those .param lines, in the order signoff writes
them.

The drawn blocks' report.json files keep only the name, the verdict, the
area and wiring figures and the DRC and LVS checks. ring_core's come from an
earlier run of the core, the others from runs of the drawn blocks.

The mismatch rows hold 2 samples in place of 20, and mismatch_10pA holds 3 so
that its median is one sample. The values were edited so that the corners
differ, one ff_hot sample of calib_mismatch misses the 2-to-4-winner range, the
10 pA recovery times are out of order, the codesweep counts between pixels
give no three-winner code at 7.5 px and the model bench has one unequal
winner set at 30 pA. The value table states every sample
count and agrees with the logs.

The transfer post logs are whole but for their done line. tt and ss_cold come
from real runs. ff_hot was edited so that it leaves three winners at 7.10 px
and regains them at 7.90 px with applied code 7, so that every corner has its
own worst error and t_low. mc/transfer.csv was written by
measure.transfer_table from four sample logs of a real tt run, two of them
filed as ff_hot with the applied code of one edited. One tt sample misses 0.5
px by 0.05 px.
