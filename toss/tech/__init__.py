"""The laygo2 technology of toss-array for sky130."""
