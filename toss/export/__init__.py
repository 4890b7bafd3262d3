"""Writers of laygo2 designs."""
