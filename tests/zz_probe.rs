use std::path::Path;
use kilodaydrift::bti::stress::*;
use kilodaydrift::bti::schedule::*;
use kilodaydrift::bti::{Kind, Params};
use kilodaydrift::mission::{Mission, Mode};
#[test]
fn probe() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let params = Params::load(&root.join("params/bti_assumed.toml")).unwrap();
    for name in ["orbit", "hold"] {
        let mission = Mission::load(&root.join(format!("missions/{name}.toml"))).unwrap();
        for kind in [Kind::Pfet, Kind::Nfet] {
            for mode in ["nominal", "safe"] {
                let stress = |m: &Mode| stress_in(m, Some(true), 0.5);
                let t = std::time::Instant::now();
                let r = mode_shift(&mission, &params, kind, mode, &stress);
                eprintln!("{name} {kind:?} {mode}: {:?} in {:?}", r, t.elapsed());
            }
        }
        let mech = Kind::Pfet.mechanism(&params);
        let stress = |m: &Mode| stress_in(m, Some(true), 0.5);
        let s = schedule(&mission, mech, &stress, 2).unwrap();
        let last = s.last_repetition();
        for piece in 0..s.pieces(last).len() {
            let p = &s.pieces(last)[piece];
            let at = match p.stress { Stress::Ac{..} => At::Cycles(p.cycles().0), _ => At::Seconds(p.end - p.start) };
            let inst = Instant { repetition: last, piece, at };
            let t = std::time::Instant::now();
            let a = s.shift(mech.n, &inst, true).unwrap();
            let t1 = t.elapsed();
            let b = s.shift(mech.n, &inst, false).unwrap();
            eprintln!("  {} rep {last} piece {piece}: periodic {a:.9e} ({t1:?}) direct {b:.9e} ({:?}) rel {:e}", p.label, t.elapsed()-t1, (a-b).abs()/b);
        }
        if last > 0 { let p = &s.pieces(last-1); for piece in 0..p.len() { let q=&p[piece]; let at = match q.stress { Stress::Ac{..} => At::Cycles(7.0), _ => At::Seconds(1.0) };
            let inst = Instant { repetition: last-1, piece, at };
            let a = s.shift(mech.n, &inst, true).unwrap(); let b = s.shift(mech.n, &inst, false).unwrap();
            eprintln!("  {} rep {} piece {piece} early: rel {:e}", q.label, last-1, (a-b).abs()/b); } }
    }
}
