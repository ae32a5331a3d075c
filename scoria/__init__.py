"""scoria-buffer measurement code."""
