"""Layout primitives for bakeplate's analog blocks on SKY130."""
