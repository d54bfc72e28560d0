"""The project's own layout checks, which judge what the kit's DRC and LVS do not."""
