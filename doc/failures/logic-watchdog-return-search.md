# Search without a write after the reference returned

## What failed

The sequencer leaves acquisition for the HOLD state both on a write and when the fdiv watchdog sees
the reference stop. HOLD applied the write's rule to either, so a stale or failed rate was searched
again when the reference came back. After a monitor trip had marked every rate stale, a 2 us stop
of the reference at 800 MHz was followed by a whole band search and gain count (about 21 us) with
the phases off rate and no write, so the PHY had no chance to put the DRAM in self-refresh first.
In the new logic bench case `reference_returns_stale` the logic of a3e2f56 changed the band and did
not lock within 2,000 cycles of the reference's return.

A second fault sat beside it. The fref domain takes the divider count through the Gray capture one
cycle before the watchdog flag reaches it through its own synchroniser. A lock window that ended on
the second rising fref edge after the return counted the whole stop as a slip, and with one earlier
slip not yet aged out that slip set the rate stale, so the next write searched it. The case
`reference_returns_after_slip` places the stop there, and with the stale marking of a3e2f56 it found
700 MHz stale.

## Fix

A return from the watchdog sets a flag that is cleared by the next write. HOLD searches a stale or
failed rate only when the flag is clear, so a return reloads the stored codes of the rate in use
under hold, with vctrl preset to vc_mid, and the rate stays stale for its next write. A loss of lock
by slips or by the acquisition timeout marks the rate stale only when the synchronised watchdog flag
is low in the same cycle.
