# Duty trim: centring the middle code

With one starved stage the trimmed edge carried the whole ramp delay and the other edge none,
so code 64 gave 64.7 % duty at the trim output (a 50 % input at tt). A second starved stage
on the other edge, with the same mirror and a fixed capacitor in place of the bank, now
delays that edge by about the same amount, and the two track over corners.

Driving the trimmed stage straight from the slow reference ramp made its reset edge weak: the
untrimmed edge then moved by 86 ps over the code range and took 40 % of the range away. Two
inverters between the stages restore a sharp reset. The fixed capacitor was then set so that
CK reads 50.0 % at code 64 at tt, after ckbuf.
