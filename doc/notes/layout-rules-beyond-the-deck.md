# Drawn cells: LU.b and M5.f, passed by the kit's deck and broken as drawn

## Failure

bq_obuf and bq_div2 as drawn at f87bd79 passed signoff's drc, which runs the kit's KLayout deck, and broke two of the
kit's rules as their text has them:

| Cell | Rule | As drawn at f87bd79 | Rule |
|---|---|---|---|
| bq_obuf | LU.b, space from any part of an N+ active in PWell to a substrate tie | the tail mirror xmt (22 fingers of 5 um, 30.7 um of active) tied at its right end only: its far end 31.4 um from the tie | at most 20 um |
| bq_div2 | M5.f, space beside a Metal5 line over 10 um wide along a run over 10 um | the two 13.2 um plates of the clock capacitors 0.5 um apart along 13.2 um | at least 0.6 um |

## Cause

The layout scripts drew each nMOS slot of bq_obuf with one ptap1 at its right end, and the divider's two 12 um
cap_cmim side by side with 0.5 um between their Metal5 plates. Nothing caught either, because the deck checks both
rules in a narrower form than their text:

- LU.b: the deck grows the ties by 20 um and flags an N+ active only where no part of it touches them, so a long
  active with one tie at an end passes; bq_obuf's tail mirror has its near end 19.9 um from one.
- Mn.f: the deck measures the metal against its own wide part with a two-layer separation check. Run alone in
  KLayout's Region API on bq_div2's Metal5, that check finds no pair between the two plates, where a one-layer space
  check with the same limit on the run finds one (a short KLayout script outside the project, on f87bd79's bq_div2:
  0 pairs and 1).

## Fix

- layout/bq_obuf.py gives an nMOS a ptap1 at its left end as well as at its right, 0.45 um from the device on both
  sides, where the device's far top corner would lie beyond 20 um of the right one, and stops with an error for a
  device whose top middle two end ties would not reach. Only xmt is that long. The cell stays 121.9 x 44.2 um.
- layout/bq_div2.py places the two clock capacitors so that their Metal5 plates stand 0.6 um apart.
- The bench layout_rules of signoff/iq.toml (`make layout-rules`, scripts/layout_rules.py) draws both cells afresh
  and measures the two rules as written, in rows drawn_tie_reach and drawn_wide_metal_space; the faults
  fault_one_tie and fault_plates_close put the two old layouts back and must fail them.

## Runs

- `signoff sim signoff/iq.toml layout_rules` on f87bd79's layout scripts with the bench added (a work tree outside
  the project): tie_reach_um 18.635 (bq_div2) and 31.43 (bq_obuf), both rows missed; wide_space_um 0.5 (bq_div2),
  missed. bq_obuf has no Metal1 to Metal5 line over 10 um wide beside another within 10 um.
- The same on the fixed scripts: tie_reach_um 18.635 and 16.37, wide_space_um 0.6, both rows met.
- The kit's run_drc.py with its defaults on the fixed cells flags only the density and fill rules, which signoff does
  not run on these cells (run before the bench existed, on the GDS that `make layout` writes).
