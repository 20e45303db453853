from dataclasses import dataclass


class ActivityError(ValueError):
    pass


@dataclass(frozen=True)
class Activity:
    """Toggle density in toggles a second and duty, the share of time at 1."""

    density: float
    duty: float
