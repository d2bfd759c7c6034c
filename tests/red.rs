// The .red file and the checks made before a playback

use std::path::PathBuf;

use odrin::model::red::{self, OrderRequest, RedFile};
use odrin::net::spef;
use odrin::playback;

fn branch3() -> odrin::net::Net {
    let file = spef::read(std::path::Path::new("tests/cases/net_branch3.spef")).unwrap();
    file.nets[0].to_net(None).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("red-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn a_model_reads_back_bit_identical() {
    println!("net_branch3 reduced, written and read back");
    let model = red::build(&branch3(), "tests/cases/net_branch3.spef", OrderRequest::Auto, 0.0, 20e-12).unwrap();
    println!("  q = {}, order {}", model.q, model.order);
    let path = scratch("branch3.red");
    model.write(&path).unwrap();
    let read = RedFile::read(&path).unwrap();
    assert_eq!(read, model);
    for (a, b) in read.g.iter().flatten().zip(model.g.iter().flatten()) {
        assert_eq!(a.to_bits(), b.to_bits());
    }
    assert_eq!(read.moments_full.len(), 2 * read.q + 1);
    assert_eq!(read.elmore.len(), 2);
}

#[test]
fn a_missing_or_garbled_model_fails() {
    println!("missing file, bad JSON, a row of the wrong width, a wrong format number, a NaN");
    assert!(RedFile::read(&scratch("none.red")).is_err());
    let model = red::build(&branch3(), "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    let text = serde_json::to_string(&model).unwrap();
    let path = scratch("garbled.red");
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    assert!(RedFile::read(&path).is_err());

    let mut narrow = model.clone();
    narrow.g[1].pop();
    narrow.write(&path).unwrap();
    let error = RedFile::read(&path).unwrap_err().to_string();
    assert!(error.contains("matrix g"), "{}", error);

    let mut format = model.clone();
    format.format = 2;
    format.write(&path).unwrap();
    assert!(RedFile::read(&path).is_err());

    let mut loads = model.clone();
    loads.ports[1].role = "driver".into();
    loads.write(&path).unwrap();
    assert!(RedFile::read(&path).is_err());

    let mut nan = model;
    nan.c[0][0] = f64::NAN;
    assert!(nan.validate().is_err());
}

#[test]
fn a_grid_holding_the_fit_slew_is_refused() {
    println!("fit slew at 60 ps (on the held-out grid) and at 61 ps (off it)");
    let net = branch3();
    let on_grid = red::build(&net, "x", OrderRequest::Given(2), 0.0, 60e-12).unwrap();
    let error = playback::playback_deck(&on_grid, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("fit slew"), "{}", error);
    let off_grid = red::build(&net, "x", OrderRequest::Given(2), 0.0, 61e-12).unwrap();
    assert!(playback::playback_deck(&off_grid, &net, Vec::new()).is_ok());
}

#[test]
fn a_model_of_another_net_is_refused() {
    println!("model ports that are not the net's");
    let net = branch3();
    let mut model = red::build(&net, "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    model.ports.swap(1, 2);
    let error = playback::playback_deck(&model, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("ports"), "{}", error);
}

#[test]
fn a_model_that_is_not_passive_is_refused() {
    println!("C-hat made asymmetric before the playback");
    let net = branch3();
    let mut model = red::build(&net, "x", OrderRequest::Given(2), 0.0, 20e-12).unwrap();
    model.c[0][1] *= 1.5;
    let error = playback::playback_deck(&model, &net, Vec::new()).err().unwrap().to_string();
    assert!(error.contains("passivity"), "{}", error);
}
