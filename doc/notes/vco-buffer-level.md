# Buffer common mode

The buffer was planned as emitter followers and one CML stage. From a 1.5 V supply an npn follower puts its output about 0.8 V under its input, so followers ahead of the CML stage leave its bases near 0.5 V with no room for a tail, and followers after it give an output near 0.45 V against the 0.65 to 0.85 V that div23 and out_buf need. A CML stage with its collectors at 0.75 V saturates, because its bases sit at the ring's 1.35 V.

The CML pair now takes the ring outputs directly (one emitter each, so the ring sees little load) and NMOS source followers drop its 1.35 V collectors to about 0.73 V.
