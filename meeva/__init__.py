"""meeva harvest measurements."""
