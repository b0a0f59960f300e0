OTA1 flicker noise
==================

What failed
-----------

The noise bench estimated 232 to 498 uVrms for a conversion over the corners at 85 C, against a
limit of 60 uVrms. Almost all of it was the low-frequency part of the first-integrator transfer
noise.

Cause
-----

Two causes added up. OTA1's offset and flicker noise enter every transfer and reach the decoded
value with a DC weight of 3.22, and no input-pair area that fits brings that under the row. The
estimate also read the phi2 output of an integrator held by 1 Gohm. Gate-tunnelling and junction
shot noise at the summing nodes integrates on Ci there without limit below about 1 kHz, and the
estimate counted it as sampled voltage noise, which the reset of every frame prevents.

Fix
---

OTA1 is chopped once a clock in phi1, at its input gates, at the fold nodes and at the sources of
its PMOS cascodes. The DC weight of its offset and flicker noise falls to 5402/435120 = 0.0124.
The estimate splits the output noise by device and part. OTA1's own devices go through the
chopped weights, every current part (gate and junction shot noise, and every part of the off
reset switches on the summing nodes) goes through the charge it leaves on Ci over the frame, and
the rest goes through the plain weights. With these, the noise bench gave 57.4 uVrms at ss,
1.08 V and 85 C, of which OTA1's white noise is 50.2 uVrms.

The next run missed the row at tt with 62.3 uVrms. OTA1's white noise is sampled over its whole
bandwidth, and the input chopper switches of 4 um added 8 % of it. A 0.5 pF load on each OTA1
output cut the noise bandwidth, the input chopper switches went to 10 um, and the top-plate
switches, which are off in phi2 and reach the summing nodes through the phi2 switch, joined the
current group. The sign-off run of commit 34f7eb3 then gave 49.2 to 52.4 uVrms at every corner.
