"""The corner files, installed with soleak as the package soleak.corner_files."""
