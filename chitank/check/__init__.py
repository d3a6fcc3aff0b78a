"""chitank's layout checks: KLayout Python that reads a built GDS back and
compares it with the generator that declared it."""
