"""Characterisation of the library's cells on their extracted netlists."""


class CharError(Exception):
    pass
