# Threshold script cases

`paper_example.toml` is the converter of the papers' load-release example, with the sources of its values in its
comments. `run/` is a written signoff run with two corners, whose delay bench output stands in `printed.txt` at each corner and which the tests lay out as a run folder with `run.log` files. Its trip band of EN1 (7 to 13 mV, sigma 1.3 mV)
is the band of the plan's threshold section, its trip points are written into the delay logs to match the report,
and its delays are those the delay bench printed at tt_1v20_27c and
ss_1v32_m40c in the clean-clone CI run at commit 99861f9, apart from en2_od20_ns at tt_1v20_27c, which is set to
350 ns so that the slowest corner differs between overdrives. `delay_between.txt` holds the delays of a delay bench
run at overdrives between the bench's own, for the comparison with the script's interpolation.
