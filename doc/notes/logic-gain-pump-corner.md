# Loop-gain trim over the corners

The gain trim reads Kvco from the count difference between the taps at 3/8 and 5/8 of the supply, taken as
0.3 V apart, and picks the pump code from the geometric table of 61 to 160 uA. Neither holds at the corners.
The tap span follows the supply (0.280 V at slow, 0.311 V at fast in the fitted parameters), and so does the
pump current, which is set by vdd/4 across an rppd. The supply therefore cancels between the Kvco estimate and
the fitted pump current, but not against the code table, and the rppd corner moves the pump alone (code 8 at
88.1, 102.8 and 122.8 uA at slow, tt and fast, with R2 at 5.50 kohm at tt and 4.91 kohm at fast).

The logic bench's first gain check used the code table and failed at slow by +21.7% (band 4, code 8,
lock point 0.641 V, where the VCO's slope is 242 MHz/V against the 215 MHz/V the counts gave). With the
fitted pump current the same run is +5.1%, and fast is +13.5% (code 7, 116.6 uA).

The check now uses the fitted pump current and holds it at tt, where case 2 of the bench needs it. At slow
and fast the bench prints both figures and the model bench's gain_error row judges the corners. The fast
figure is over 13% mostly because the pump follows 1/R2. The loop bandwidth follows Icp R2 Kvco, in which that
spread cancels, so a trim budget stated on Icp R2 |Kvco| would hold over the corners where Icp |Kvco| cannot.
