# dtc_cal: the limit rule never fired

With the DTC gain beyond G/N = 520 (a 0.5 ps step at N = 28.5), the trim held G/N at the limit
but calibration never failed. The update of sign-LMS is the sign of the error times r - rbar, so
about every other update steps back from the limit even while G/N is pinned there, and a count of
consecutive updates at exactly the limit was cleared before it reached 1024.

An update now counts as at the limit when its result lies within one unit of G/N (about 0.2%) of
either limit. The logic bench cases at 0.5 ps and 2.2 ps per step fall back after 1024 such
updates, and the healthy cases stay well inside the band.
