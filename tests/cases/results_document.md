# Probe

Text before.

<!-- results coupling pair a b vss -->
an old table
<!-- end results -->

Text after.
