# Spread depth and rate: bias of the first measurement

The first version of the measurement in `model/ssc.py` smoothed the VCO frequency of each
reference cycle over 1 us, took the depth from the extremes and the rate from the rising
crossings of the half-way level. On the RTL profile through the loop model with typical loop
values it read 0.4956 % and 31.92 kHz, where the profile gives 0.500 % and 32.05 kHz (4160
FDIV cycles a period).

Two effects caused it. A moving mean of length L lowers each turn of a triangle by a quarter of
L times the slope, 0.26 MHz a turn for 1 us at 0.5 % and 32 kHz, so the depth read 1 % low
while the smoothing needed against the MASH's ripple (1.2 MHz rms per cycle, 0.1 MHz after 64
cycles) kept it from being shorter. The ripple also moved the last crossing of each leg by up to
a microsecond, which put a random error of about 0.5 % into a period taken over two periods.

The measurement now fits a straight line to the middle four fifths of each leg and takes the
turns where consecutive lines meet, for both the depth and the period. The same run then
reads 0.5006 % and 32.06 kHz, and synthetic triangles with ripple read back within 0.2 %.
