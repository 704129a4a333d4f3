"""Gates that run on a written library (architecture section 6)."""
