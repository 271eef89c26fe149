"""koulock loop model, with the linear loop, the noise budget and the real-number blocks."""
