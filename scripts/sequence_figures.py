"""Figures of the sequence bench: samples taken, tracking, code spread and latency growth."""
import numpy as np

from scripts import ramp_figures as rf

# A sample is taken when tracking ends at its sampling edge. The track gate falls a few gate
# delays after clk rises, so the window reaches a little past the edge.
TRACK_END_BEFORE_S = 0.5e-9
TRACK_END_AFTER_S = 1.5e-9
MISSED_CODE_LSB = 1023.0


def tracking_times(edges, track_rises, track_falls, start=0.0):
    """Tracking time before each sampling edge, or 0 where tracking did not end at that edge."""
    edges = np.asarray(edges, dtype=float)
    rises = np.sort(np.asarray(track_rises, dtype=float))
    falls = np.sort(np.asarray(track_falls, dtype=float))
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise rf.FigureError("sampling or track edges are not finite")
    if len(edges) == 0:
        raise rf.FigureError("no sampling edges")
    times = []
    for edge in edges:
        ends = falls[(falls >= edge - TRACK_END_BEFORE_S) & (falls <= edge + TRACK_END_AFTER_S)]
        if len(ends) == 0:
            times.append(0.0)
            continue
        end = ends[0]
        earlier = rises[rises < end]
        times.append(end - (earlier[-1] if len(earlier) else start))
    return np.array(times)


def taken_latencies(edges, tracking, backend_done):
    """Sampling edge to backend done of each taken sample; each taken sample has one done, in order."""
    edges = np.asarray(edges, dtype=float)
    tracking = np.asarray(tracking, dtype=float)
    if len(tracking) != len(edges):
        raise rf.FigureError(f"{len(tracking)} tracking times for {len(edges)} edges")
    taken = edges[tracking > 0]
    if len(taken) == 0:
        raise rf.FigureError("no sample was taken")
    return rf.latencies(taken, backend_done, len(taken))


def code_spread(codes, valid):
    """Largest distance in LSB of a valid code from the median of the valid codes."""
    codes = np.asarray(codes, dtype=float)
    valid = np.asarray(valid, dtype=bool)
    if len(codes) != len(valid) or len(codes) == 0:
        raise rf.FigureError(f"{len(codes)} codes with {len(valid)} valid flags")
    if not np.any(valid):
        return MISSED_CODE_LSB
    kept = codes[valid]
    return float(np.max(np.abs(kept - np.median(kept))))


def latency_growth(latencies):
    """Last latency less the first."""
    latencies = np.asarray(latencies, dtype=float)
    if len(latencies) < 2 or not np.all(np.isfinite(latencies)):
        raise rf.FigureError("latency growth needs at least two finite latencies")
    return float(latencies[-1] - latencies[0])
