# Lock came back one window after its loss

bq_lock kept its count of good windows through a loss of lock, so with the detector still enabled the
next window within one count declared lock again (lock_tb, deviations 0 0 0 0 ... 2 0: lost at the window
off by two, locked again at the next one).

Fix: a loss of lock clears the good-window count, the window count and the history, so lock must be won
again from four new windows. tests/test_logic.py holds the detector to that.
