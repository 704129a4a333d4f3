"""Gates that run on a written library."""
