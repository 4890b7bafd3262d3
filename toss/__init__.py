"""The toss-array generators."""
