"""Errors that name their cause, so that a designer knows what to fix."""


class AlevelError(Exception):
    """Base of every error alevel raises on purpose."""


class KitError(AlevelError):
    """The process kit is missing, unknown or incomplete."""


class RuleError(AlevelError):
    """A parameter is off the manufacturing grid or below a design rule."""


class ToolError(AlevelError):
    """An external tool (ngspice, Magic, netgen, KLayout) crashed or printed no result."""


class SpecError(AlevelError):
    """The specification table or a measured figure is malformed."""
