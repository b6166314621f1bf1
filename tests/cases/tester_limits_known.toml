# Limits for the tests of crossings/tester_check.py (made up, round numbers).
guard_pct = 2.0

[[code]]
code = 0
low_ua = 4.0
high_ua = 6.0
[[code]]
code = 1
low_ua = 4.0
high_ua = 6.0
[[code]]
code = 2
low_ua = 4.0
high_ua = 6.0
[[code]]
code = 3
low_ua = 4.0
high_ua = 6.0
[[code]]
code = 4
low_ua = 8.0
high_ua = 12.0
[[code]]
code = 5
low_ua = -6.0
high_ua = -4.0
[[code]]
code = 6
low_ua = -2.4
high_ua = -1.6
[[code]]
code = 7
low_ua = -2.4
high_ua = -1.6

[[ratio]]
codes = [1, 2, 3]
over = 0
low = 0.98
high = 1.02
[[ratio]]
codes = [4]
over = 0
low = 1.96
high = 2.04
[[ratio]]
codes = [5]
over = 4
low = -0.51
high = -0.49
[[ratio]]
codes = [6, 7]
over = 5
low = 0.392
high = 0.408
