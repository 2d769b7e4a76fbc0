# Dump node sagged 35 mV below out in lock

The bleed takes a tenth of the pump current from out. In lock the source pulses for about a tenth of each cycle, and during those pulses the sink is parked on the dump node, so the dump node also loses a tenth of the pump current on average. The dump amplifier is a transconductor with no current gain, and in a lock-like transient of the pump bench (src 950 ps and snk 150 ps a cycle) it needed a 35 mV error to deliver that current. The dump node averaged 0.562 V against 0.597 V on out.

A matched tenth of the source current now flows into the dump node outside preset. In the same transient the dump node averages within 0.1 mV of out, and its ripple through each pulse is 15 to 19 mV. With the pump parked in preset the amplifier still follows out within 43 mV at the ends of the window, where only one of its input pairs conducts and it carries the source-sink difference.

The transconductor has since become the input stage of a buffer with a class-A output stage that gives or takes the whole pump current (doc/notes/loop-model-match-pump-charge.md, attempt 5). With the pump parked the cp bench now reads the dump node 8.7, 18.4 and 4.9 mV from out at tt, slow and fast (schematic).
