import struct
import zlib

import numpy as np
import pytest

from doowell import detection
from doowell.signals import MeasurementError

ROWS = [(1e-9, 200e-6, 150e-6, 0.1), (10e-9, 25e-6, 20e-6, 0.0), (100e-9, 10e-6, 9e-6, 0.5)]


def decode(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, = struct.unpack(">I", data[offset:offset + 4])
        kind = data[offset + 4:offset + 8]
        body = data[offset + 8:offset + 8 + length]
        crc, = struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])
        assert crc == zlib.crc32(kind + body) & 0xFFFFFFFF
        chunks[kind] = body
        offset += 12 + length
    columns, rows = struct.unpack(">II", chunks[b"IHDR"][:8])
    raw = zlib.decompress(chunks[b"IDAT"])
    pixels = np.frombuffer(raw, dtype=np.uint8).reshape(rows, 1 + 3 * columns)[:, 1:].reshape(rows, columns, 3)
    return pixels, chunks


def test_png_round_trip_with_its_comment():
    image = np.zeros((3, 5, 3), dtype=np.uint8)
    image[1, 4] = (10, 20, 30)
    pixels, chunks = decode(detection.png_bytes(image, "run build/detection-map"))
    assert pixels.shape == (3, 5, 3)
    assert tuple(pixels[1, 4]) == (10, 20, 30)
    assert chunks[b"tEXt"] == b"Comment\x00run build/detection-map"


@pytest.mark.parametrize("image", [np.zeros((3, 5), dtype=np.uint8), np.zeros((3, 5, 3)), np.zeros((0, 5, 3), np.uint8)])
def test_png_refuses_garbled_images(image):
    with pytest.raises(MeasurementError):
        detection.png_bytes(image)


def test_regions_around_the_worst_and_best_amplitudes():
    assert detection.region(10e-9, 30e-6, ROWS) == 2
    assert detection.region(10e-9, 22e-6, ROWS) == 1
    assert detection.region(10e-9, 15e-6, ROWS) == 0
    # halfway between 10 ns and 100 ns in log width, the worst amplitude is sqrt(25 * 10) uA
    assert detection.region(np.sqrt(10e-9 * 100e-9), 16.0e-6, ROWS) == 2
    assert detection.region(np.sqrt(10e-9 * 100e-9), 15.6e-6, ROWS) == 1


def test_panel_marks_the_limit_and_every_region():
    pixels = detection.panel_pixels(ROWS)
    colours = {tuple(pixel) for pixel in pixels.reshape(-1, 3)}
    for colour in (detection.EVERY_PHASE, detection.SOME_PHASES, detection.MISSED, detection.LIMIT_LINE):
        assert colour in colours


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        detection.corner_parameters(tmp_path)
