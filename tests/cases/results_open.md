<!-- results coupling pair a b -->
an old table
