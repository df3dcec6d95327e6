# Slow wake from bypass with ref held at 0 V

Seen in the first version of the fix in the failure note "Stack still on when the bypass path closes", in `signoff sim ... mode` runs on the extracted core on 2026-12-24: the mode bench's final high-gain window moved by 0.197 dB at ss_hot and by 0.333 dB at ff with wcs passives, -40 C and 1.95 V, against the bench's 0.1 dB, so it gave no value, and the stack took more than 2 us to wake from bypass at ss_hot.

## Cause

That version held ref at ground for the whole of bypass, 0.04 V at ss_hot. When byp fell, ref had to rise from 0 V instead of from the level where the core's clamp holds it, and the kick of Cm at wake-up turned the reference HBTs on at 85 C, so the mirror loop started further from its operating point and settled slowly.

## Fix

The clamp's third NMOS is gated by the path not yet closed, so the clamp lets go once the path has closed and ref goes back to the core clamp's level before byp falls. With that, byp_change was 1.48 us at ss_hot and 1.64 us at ff with wcs passives and -40 C in the runs of the note above, and the final window held within the bench's 0.1 dB.
