# Corrector: wide single-finger devices

The first mirror of the duty trim had its 64 um output PMOS drawn as one finger (`ng=1`). In a
DC sweep at tt it carried 19 uA from the 10 uA diode instead of about 600 uA. The same device
split into eight fingers carried 599 uA, and single fingers of 8 um, 10 um and 12 um scaled
as expected. The kit's model is not valid for such a wide finger and gives no warning.

Every device in the corrector now keeps its finger width at 8 um or less, using `ng` or
repeated instances.
