"""Sign-off checks that read a placed design."""
