"""The build steps, one module a step. Each reads and writes files under build/."""
