"""Layout and schematic generators for the remit-ladder charge pump on SG13G2."""
