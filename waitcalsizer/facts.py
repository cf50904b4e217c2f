"""Device facts for the sizing engine, gathered from the gm/ID tables, the kit's mismatch terms and the switch runs."""

from pathlib import Path

from waitcalsizer import devices, sizing, switch


def gather(gmid_folder: Path, switch_path: Path) -> sizing.Facts:
    if not Path(gmid_folder).is_dir():
        raise sizing.SizingError(f"{gmid_folder}: no gm/ID tables there, which make gmid writes")
    if not Path(switch_path).is_file():
        raise sizing.SizingError(f"{switch_path}: no switch facts there, which make switch writes")
    tables = devices.load_tables(gmid_folder)
    switches = switch.load_facts(switch_path)
    nmos = devices.mos_mismatch("sg13_hv_nmos")
    pmos = devices.mos_mismatch("sg13_hv_pmos")
    mim = devices.mim_mismatch()
    first = next(iter(switches.values()))
    return sizing.Facts(
        avt_n=nmos.avt_mv_um * 1e-3,
        avt_p=pmos.avt_mv_um * 1e-3,
        a_mim=mim.ac_pct_um * 1e-2,
        switch=switches,
        pair_n=_points(tables["sg13_hv_nmos"], sizing.PAIR_GM_ID),
        load_p=_points(tables["sg13_hv_pmos"], sizing.LOAD_GM_ID),
        min_width_um=first.min_width_um,
        min_length_um=first.min_length_um,
        sources={
            "gm_id": str(gmid_folder),
            "switch": str(switch_path),
            "mismatch": ", ".join(sorted({nmos.source, pmos.source, mim.source})),
        },
    )


def _points(table: devices.DeviceTable, gm_id: float) -> tuple:
    points = []
    for length in table.lengths_um:
        point = table.lookup(gm_id, length)
        points.append(
            sizing.PairFacts(
                gm_id=gm_id,
                length_um=length,
                current_per_width=point.id_w_ua_per_um * 1e-6,
                gain=point.gm_gds,
                cgg_per_width=point.cgg_w_ff_per_um * 1e-15,
            )
        )
    return tuple(points)
