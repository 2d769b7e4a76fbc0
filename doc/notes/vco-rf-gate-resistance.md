# Start-up margin lost to the RF model's gate resistance

The pair was first drawn as one wide instance a device (145 um and 295 um, rfmode=1). An .ac of bq_vco with bq_coil
at slow, with the bias scaled down to 1% so that the pair hardly conducts, showed 4.4 mS across the tank at 3.7 GHz,
where the coil gives 2.5 mS and the bank and varactor another 0.35 mS. The pair with rfmode=0 added nothing, so the
rest came from the RF model: its gate resistance holds a fixed 40 ohm (nMOS) and 22 ohm (pMOS) on each instance, not
divided by the finger count. On one 145 um instance that is 0.48 mS of loss at 3.6 GHz. With it, the net negative
conductance at the start-up bias point was only twice the tank loss.

The sweep in scripts/gmid.py had used a 20 um device, on which the same resistance costs little, so it did not see
the loss. The sweep now measures one RF cell of four 2.5 um fingers, counts the gate network in the device loss,
and sizes the pair in whole cells. bq_vco draws each device as m parallel cells (m=15 and m=30), and the bank switches
and varactors the same way. The same .ac then gave -7.4 mS at the start-up point against about 3.1 mS of passive loss.
