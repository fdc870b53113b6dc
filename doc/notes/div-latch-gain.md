# Divider latch gain

The first div23 sizing used 2 um input pairs, 1.5 um hold pairs and 3 um clock pairs at 150 uA a latch with a 0.35 V swing. The chain did not toggle at 4.2 GHz and every latch output settled near the middle of its swing.

The sg13_lv_nmos threshold is close to 0.5 V and the devices were in strong inversion, so each stage had a gain (gm R) of about 1.5. A latch with a loop gain that low cannot restore a level, and the single-ended gates against vref gave no margin at all.

The inputs were widened to 4 um, the hold pairs to 3 um and the clock pairs to 10 um, with a swing near 0.4 V. Cell 1 then divided by 2 and 3 correctly.
