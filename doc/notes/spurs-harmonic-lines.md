# Spur FFT over harmonics one bin apart

## Cause

The long FFT of the spur measurement first used a five-term flat-top window on the whole record.
That window reads an isolated tone within 0.02 dB wherever it falls between bins, but its main
lobe spans five bins on each side. At x = 1 the second accumulator of the MASH 1-1 repeats every
2^21 cycles, so a 2^21-cycle record holds spur lines at every multiple of 59.6 Hz, one bin apart.
The flat-top window added neighbouring lines together. With the DTC table measured at the slow
corner (INL 15.5 ps, schematic), the replay read -20.6 dBc at 178.8 Hz, a frequency between the
two largest lines, where the unwindowed spectrum of the same record has -25.1 dBc at 119.2 Hz
and -28.7 dBc at 238.4 Hz.

## Fix

`worst_spur` takes the record's period when it is known. The record is then cut to whole periods
and transformed without a window, so every line of a periodic record falls exactly on a bin and
reads its own level. The spur bench passes the MASH 1-1 period of 2^21 cycles. Records of unknown
period keep the flat-top window, and the spectrogram keeps it in every case. A test places two
harmonics one bin apart, in both orders of size, and checks that the larger one reads within
0.1 dB.
