# Duty trim held across temperature

The trim bench now runs the bias cell and trims 45 and 55 % inputs at the corner's
temperature by a binary search on the CK duty itself. It then holds the code, moves the
circuit to the other end of the temperature range (-40 C from ss, 125 C from tt and ff) and
reads the duty again (`duty_err_held_pct`, the worse of the two inputs).

| corner | trimmed at | held at | 45 % input | 55 % input |
|---|---|---|---|---|
| tt | 27 C | 125 C | 48.21 % | 52.19 % |
| ff | -40 C | 125 C | 47.42 % | 52.60 % |
| ss | 125 C | -40 C | no CK edges | 37.62 % |

Both edges are starved from IDCC, so the middle code holds over temperature, but the
correction that a 45 or 55 % input needs scales as one over IDCC. The constant-gm current
rises with temperature, so a code set at -40 C keeps only about half of its correction at
125 C (ff), and a code set at 27 C about two thirds (tt). At ss the
current at -40 C is about 0.6 of its value at 125 C (the bias note on the slow and cold
crossing), and the ramps of the starved stages no longer end within half a CK period.

The same bench at ss and -40 C (`--at temp=-40`) shows that the trim does not work there even
when it is trimmed cold: code 64 gives 40.3 % instead of 50 %, the largest step is 3.9 ps, the
middle code is 74 ps off the line through the end codes, and a 45 % input finds no code that
keeps CK toggling. That crossing is not one of the sign-off corners, and it stays listed as
pending.

A held code therefore does not meet 50 +- 1 %, so the logic must go on trimming after `ready`.
The trim's range at ff and 125 C and its operation at ss and -40 C both point to a starving
current referred to rppd rather than to the constant-gm core, as the pump's is.
