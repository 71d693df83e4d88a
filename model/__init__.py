"""Edge-by-edge loop model with the logic under cocotb."""
