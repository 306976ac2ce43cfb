"""mautrim: sizing tables, measurement and trim search of the trimmed gain-of-10 amplifier."""
