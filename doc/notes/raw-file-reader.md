# Raw file reader kept in place of spicelib

The post scripts and tests read ngspice 45 raw files with `haavi.rawfile.read_raw`. The `RawRead` class of spicelib 1.6.4 was tried as a replacement. It would replace `read_raw` only if it read every raw file the benches write with the same values, and still refused every damaged file that `tests/test_rawfile.py` requires to fail. It does neither, so `read_raw` stays.

## Files read

Every raw file of the last full sign-off run under `build/signoff/haavi/spec` was read in place (78 files from sparam, stages, noise, dcop, wake, the three wake gap runs and settle). The supply, bias_loop and enable benches write no raw file. `compression.sp` writes binary transients of the same kind as settle, but it is not part of the sign-off run, so none was read. The five files made by `tests/cases/generate.py` were read as well, and so were four scratch files from a small ngspice 45 deck for kinds the benches do not write: noise1 and noise2 in one file (binary and ASCII), an ASCII sp plot, and an ASCII op plot with `write ... all`.

`RawRead` was called with `dialect="ngspice"` and `traces_to_read="*"`, then with the dialect left to autodetection (ngspice 45 writes a `Command:` line that names it) and with `traces_to_read=None`, which reads traces lazily. All three gave the same outcome. Each trace was taken by position and compared with the `read_raw` trace, together with the plot names, the plot count, the variable names and the complex flag.

| File kind | Source | Files | Plots | Result | Max abs difference |
| --- | --- | --- | --- | --- | --- |
| sp, complex binary, 5 vectors | sparam | 15 | 1 | pass | 0 |
| sp, complex binary, 9 vectors | stages | 5 | 1 | pass | 0 |
| sp, complex binary subset | amplifier, amplifier_reversed | 2 | 1 | pass | 0 |
| sp, complex ASCII | scratch | 1 | 1 | pass | 0 |
| noise1, binary, `write all`, 3270 vectors | noise | 5 | 1 | fail, `ValueError` | nothing read |
| noise1 and ac, binary | attenuator | 1 | 2 | pass | 0 |
| noise1 and noise2, binary | scratch | 1 | 2 | pass | 0 |
| noise1 and noise2, ASCII | scratch | 1 | 2 | pass | 0 |
| op, binary, `write all`, 1712 vectors | dcop | 30 | 1 | pass | 0 |
| op, ASCII, `write all` | scratch | 1 | 1 | pass | 0 |
| tran, real binary, 7 vectors | wake, wake gaps | 8 | 1 | pass | 0 |
| tran, real binary, 5 vectors | settle | 15 | 1 | pass | 0 |
| tran and ac, binary | rc_binary | 1 | 2 | pass | 0 |
| tran and ac, ASCII | rc_ascii | 1 | 2 | pass | 0 |

Every file that `RawRead` could read gave exactly the same numbers, plot names and complex flags as `read_raw`. The frequency axis of sp and ac plots is complex in both.

The noise files fail because the PSP devices write 91 flicker source names twice in each file. `RawRead` builds a numpy record type named after the traces, and numpy refuses a repeated field name (`field 'onoise_n.xdut.xcore.x4.nsg13_hv_pmos_flicker' occurs more than once`). This happens before any trace is returned, the frequency axis included, with either traces setting. In an ASCII file with a repeated name, `RawRead` returns the values of the last copy under both names without a warning (the repeated-name test file gives 3e-9 for both copies, where the first holds 2e-9). `read_raw` keeps the second copy under a `#2` suffix, as described in `raw-file-noise-names.md`.

Note that `traces_to_read="*"` takes its list from the first plot only. Traces of a later plot that are missing from that list are read when first asked for, so the two-plot files still compared equal.

## Read time

The times are the best of five reads on one core, with every trace fetched.

| File (tt) | `read_raw` (ms) | `RawRead` (ms) |
| --- | --- | --- |
| sparam.raw | 0.06 | 0.16 |
| stages.raw | 0.07 | 0.17 |
| noise.raw | 495 | fails |
| dcop_on.raw | 138 | 34 |
| wake.raw (3.3 MB) | 4.0 | 0.46 |
| settle.raw | 0.12 | 0.20 |
| rc_binary.raw | 0.07 | 0.23 |
| rc_ascii.raw | 0.43 | 0.38 |

Most of the `read_raw` time on the noise and dcop files goes to the repeated-name check, which compares each variable name with every earlier one. It is under a second per file, so it was left as it is.

## Damaged files

Each damaged file was built from the named source in the same way as in `tests/test_rawfile.py`, and the repeated-name file is the one written by its test. The last eight rows are extra cases: a file cut in the middle of its binary data and a header that declares one point too few or too many, on the test cases and on sign-off files of the tt corner. `read_raw` raised `RawFileError` in every case except the repeated-name file, which it is meant to read.

| Case | Source | `RawRead` |
| --- | --- | --- |
| truncated_binary | rc_binary | raises `SpiceReadException` |
| truncated_ascii | rc_ascii | raises `SpiceReadException` |
| garbled_flag | rc_binary | returns both plots, `complex 3` is taken as complex |
| unpadded | rc_binary | returns both plots, the flag is ignored |
| no_plotname | rc_ascii | raises `KeyError` (`'Plotname'`) |
| short_point_count | rc_binary | returns 61 of 62 transient points, and the AC plot with the left-over bytes glued to its `Title` key |
| long_point_count | rc_binary | raises `SpiceReadException` |
| short_point_count | rc_ascii | returns 61 of 62 transient points, and the 62nd point is read as AC header lines |
| long_point_count | rc_ascii | raises `SpiceReadException` |
| non_number | rc_ascii | raises `ValueError` from `float` |
| stray_header | rc_binary | returns both plots, the unknown key is kept |
| bad_variable_index | rc_binary | returns both plots, the index is not checked |
| empty file | none | returns a reader with no plot, and only `get_trace` raises |
| repeated noise source name | ASCII, from the test | returns the second value under both names |
| cut in the first of two plots | rc_binary | raises `SpiceReadException` |
| cut in the data | sparam.raw | raises `SpiceReadException` |
| cut in the data | settle.raw | raises `SpiceReadException` |
| cut in the data | dcop_on.raw | raises `SpiceReadException` |
| 118 points declared of 119 | sparam.raw | returns 118 points without a warning |
| 120 points declared of 119 | sparam.raw | raises `SpiceReadException` |
| 16015 points declared of 16016 | settle.raw | returns 16015 points without a warning |
| 16017 points declared of 16016 | settle.raw | raises `SpiceReadException` |

Of the thirteen cases that the tests require to fail, `RawRead` raises for six and returns data for seven. A short point count is the worst of these, because the points it does return are correct and the file looks whole. Where it raises, it uses three exception types (`SpiceReadException`, `KeyError`, `ValueError`), and `SpiceReadException` derives from `Exception`, not from `ValueError`.

## Decision

`read_raw` is kept. `RawRead` cannot read the noise bench file at all, merges repeated noise source names without a warning, and returns data for seven of the thirteen damaged files that must be refused, a short point count among them. It is faster on the large transient and op files, but no post script is limited by read time.
