Readout current sources short of headroom
=========================================

The first sources for the readout copy's DC were four copies of the vbp diode (pfet w = 2 um, l = 4 um, gate on vbp) from vdd into icopy, with the load as a res_high_po divider at 0.6 vdd. At ff, 1.62 V and 70 C with the passives high, the copies left saturation near the top of the swing (least V_SD - V_SDSAT of -36 mV) while the copy cascode kept 38 mV at the bottom, and the swing fell to 474 mV peak (readout block testbench, schematic, that cell variant run alone on the crossing's deck).

Cause
-----
A copy on vbp runs at the vbp diode's gate drive, so its saturation voltage is 0.25 V at that crossing, where I_o is 1.22 uA. The copy cascode needs the load at 0.42 V or more at the current peak. That leaves 0.95 V for a swing of about 1.0 V peak to peak, so no level fits both ends. The swing cannot be made smaller, because the 200 mV peak at ss, -10 C with the passives low sets the load.

Fix
---
The sources take I_o from vbp through one diode copy and an nfet mirror into a local pfet diode with eight times the vbp diode's w/l (w = 4 um, l = 1 um), and four copies of that diode feed icopy. They saturate about 0.1 V below vdd, which leaves about 1.1 V for the swing at that crossing.
