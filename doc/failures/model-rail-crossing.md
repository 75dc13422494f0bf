# The loop model stopped on vctrl just past the supply

The logic bench case of a rate that fails calibration stopped inside the loop model with
"f(a) and f(b) must have different signs" from `brentq`. After the failed rate was searched again,
the logic released the loop at its failed code, the pump drove vctrl to the supply, and a piece of
free filter response ended a few microvolts above vdda at a divider edge, which is found without
the rail check. The next piece then began outside the rail, so the search for the rail crossing had
no crossing to find.

A piece that begins at or past the rail and runs further out now ends at once on the rail, and
the next piece is clamped there. A model test starts vctrl 1 uV above vdda with the filter pushing
it further and checks that the loop stays on the rail.
