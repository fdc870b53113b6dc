# dtc: raising the receiver's trip point

Since a Schmitt receiver with a low trip point made the bow worse, the coarse nodes' receiver was
tried with its trip point raised (pmos 8 um, nmos 1 um instead of 4 um and 2 um), at typical in
short runs with codes in rising order. The deviation at code 256 fell from 8.96 ps to 6.92 ps and
D0 from 939.5 ps to 911.3 ps, but the span fell from 1040 ps to 886 ps with it, which scales to about 684 ps at the fast
corner, below the specification's 714 ps. With the rppd made 21 um long to bring the span back
to 1004 ps, the deviation at code 256 was 8.71 ps and D0 958.5 ps. The bow stays at about 0.86%
of the span for every trip point tried, so the receiver was left as it was.
