<!-- results coupling pair a b vss -->
an old table
