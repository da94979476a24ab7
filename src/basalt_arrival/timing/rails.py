"""Crossing of a driver's ramp at a receiver's threshold when their rails or thresholds differ."""

from __future__ import annotations

from dataclasses import dataclass

from basalt_arrival.errors import TimingError
from basalt_arrival.liberty.reader import Library
from basalt_arrival.timing.library import RISE


@dataclass(frozen=True)
class Side:
    """One end of a connection: its rail and its library's thresholds in fractions."""

    rail: float
    delay_threshold: dict[str, float]
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    slew_derate: float

    @classmethod
    def driver(cls, library: Library, rail: float) -> Side:
        return cls._from(library, rail, "output")

    @classmethod
    def receiver(cls, library: Library, rail: float) -> Side:
        return cls._from(library, rail, "input")

    @classmethod
    def _from(cls, library: Library, rail: float, side: str) -> Side:
        thresholds = library.thresholds

        def fractions(name: str) -> dict[str, float]:
            return {edge: getattr(thresholds, f"{name}_{edge}") / 100 for edge in ("rise", "fall")}

        return cls(
            rail,
            fractions(f"{side}_threshold_pct"),
            fractions("slew_lower_threshold_pct"),
            fractions("slew_upper_threshold_pct"),
            library.slew_derate_from_library,
        )


def transfer(slew: float, edge: str, driver: Side, receiver: Side) -> tuple[float, float]:
    """Delay from the driver's output threshold to the receiver's input threshold, and the slew there.

    The driver's output is taken as a ramp whose library slew, times its derate, spans its
    slew thresholds. Slews are in each library's own convention.
    """
    if edge == RISE and receiver.slew_upper[edge] * receiver.rail > driver.rail * (1 + 1e-9):
        raise TimingError(
            f"a {driver.rail:g} V driver never reaches the {receiver.slew_upper[edge]:.0%} "
            f"slew threshold of a {receiver.rail:g} V receiver"
        )
    if slew <= 0.0:
        return 0.0, 0.0

    span = (driver.slew_upper[edge] - driver.slew_lower[edge]) * driver.rail
    rate = span / (slew * driver.slew_derate)
    driver_crossing = driver.delay_threshold[edge] * driver.rail
    receiver_crossing = receiver.delay_threshold[edge] * receiver.rail
    if edge == RISE:
        delay = (receiver_crossing - driver_crossing) / rate
    else:
        delay = (driver_crossing - receiver_crossing) / rate
    measured = (receiver.slew_upper[edge] - receiver.slew_lower[edge]) * receiver.rail / rate
    return delay, measured / receiver.slew_derate


def same(driver: Side, receiver: Side) -> bool:
    return (
        driver.rail == receiver.rail
        and driver.delay_threshold == receiver.delay_threshold
        and driver.slew_lower == receiver.slew_lower
        and driver.slew_upper == receiver.slew_upper
        and driver.slew_derate == receiver.slew_derate
    )
