# lock_detect: every window read as 128 counts short

The first lock detector clamped each window's count - 32 to a byte by comparing the 12-bit count
with WINDOW - 128. That constant is negative, so as an unsigned 12-bit number it became 4000, every
count compared below it, and each window read -128. The loop locked in the logic bench with a
phase error under 1 ps, but lock never asserted.

The difference count - 32 is now formed as a signed 12-bit number before it is clamped.
