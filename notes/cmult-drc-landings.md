# Close landings of one net in the multiplier's channels

## 1. Seen

With rows facing each other across one channel, Magic reported met1.2, met2.2 and via.2 between via1 pads on a single track.

## 2. Cause

A stub rising from the lower row and a stub falling from the upper row of the same net can land within 0.5 um of each other. Their pads are 0.32 um long along the track, so two of them left gaps below the metal spacing, and cuts closer than 0.35 um crowded.

## 3. Fix

Landings of one net on one track are sorted along it. Pads closer than 0.5 um are bridged on metal2, and a cut is dropped where it would stand within 0.35 um of the previous one.
