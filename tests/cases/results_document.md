# Probe

Text before.

<!-- results coupling pair a b -->
an old table
<!-- end results -->

Text after.
